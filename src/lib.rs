//! Sizes a double-balanced Gilbert-cell mixer on sky130 and compiles its matched arrays.

pub mod circuit;
pub mod layout;
pub mod netlist;
pub mod process;
pub mod sizer;
pub mod sizing;
