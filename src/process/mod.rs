//! Process modules: layers, the rules the tiler needs and the unit geometry.

pub mod sky130;
pub mod wiring;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(number: i16, datatype: i16) -> Self {
        Layer { number, datatype }
    }
}
