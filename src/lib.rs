// ----------------------------------------------------------------------------
// lib.rs           kudzu-sizer library
// ----------------------------------------------------------------------------

pub mod array;
pub mod dac_buffer;
pub mod chart;
pub mod design;
pub mod geometry;
pub mod inputs;
pub mod model;
pub mod network;
pub mod own_rules;
pub mod placement;
pub mod plot;
pub mod pool;
pub mod prediction;
pub mod publish;
pub mod sizer;
pub mod sky130;
pub mod spec;
pub mod sweep;
pub mod tables;
pub mod tiles;
pub mod views;
