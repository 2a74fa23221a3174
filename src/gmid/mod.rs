// ----------------------------------------------------------------------------
// mod.rs           gm/ID table sweeps, lookups and charts
// ----------------------------------------------------------------------------

pub mod chart;
pub mod plot;
pub mod sweep;
pub mod tables;
