//! Layout of the matched arrays: common-centroid order, placement, wiring and rings.

pub mod draw;
pub mod geometry;
pub mod tiler;

use std::path::Path;

use crate::circuit::Array;

pub use geometry::Cell;

pub fn array_cell(array: &Array) -> Cell {
    let plan = tiler::plan(array);
    draw::array(array, &plan)
}

pub fn write_gds(cell: &Cell, path: &Path) -> Result<(), String> {
    geometry::write_gds(cell, path)
}
