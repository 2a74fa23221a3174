// ----------------------------------------------------------------------------
// mod.rs           geometry, placement, arrays, tiles and views
// ----------------------------------------------------------------------------

pub mod array;
pub mod geometry;
pub mod own_rules;
pub mod placement;
pub mod resistor_check;
pub mod resistors;
pub mod tiles;
pub mod views;
