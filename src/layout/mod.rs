//! Layout of the matched arrays: common-centroid order, placement, wiring and rings.

pub mod capacitance;
pub mod connect;
pub mod draw;
pub mod gate;
pub mod geometry;
pub mod parasitics;
pub mod terminals;
pub mod tiler;

use std::path::Path;

use crate::circuit::Array;

pub use geometry::Cell;

pub fn array_cell(array: &Array) -> Result<Cell, String> {
    let plan = tiler::plan(array)?;
    Ok(draw::array(array, &plan))
}

pub fn write_gds(cell: &Cell, path: &Path) -> Result<(), String> {
    geometry::write_gds(cell, path)
}
