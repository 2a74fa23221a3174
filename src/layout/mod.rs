// ----------------------------------------------------------------------------
// mod.rs           geometry, placement, arrays, plates, tiles and views
// ----------------------------------------------------------------------------

pub mod array;
pub mod column;
pub mod extracted;
pub mod geometry;
pub mod netlist;
pub mod miller;
pub mod own_rules;
pub mod placement;
pub mod resistor_check;
pub mod resistors;
pub mod tiles;
pub mod top;
pub mod union;
pub mod views;
