// ----------------------------------------------------------------------------
// mod.rs           design and limits files, model, search and prediction
// ----------------------------------------------------------------------------

pub mod design;
pub mod inputs;
pub mod model;
pub mod network;
pub mod prediction;
pub mod sizer;
pub mod spec;
pub mod strings;
