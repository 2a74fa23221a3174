// ----------------------------------------------------------------------------
// lib.rs           kudzu-sizer library
// ----------------------------------------------------------------------------

pub mod blocks;
pub mod gmid;
pub mod kit;
pub mod layout;
pub mod pool;
pub mod publish;
pub mod sizing;
