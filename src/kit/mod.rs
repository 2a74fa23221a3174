// ----------------------------------------------------------------------------
// mod.rs           every SKY130 fact the project uses
// ----------------------------------------------------------------------------

pub mod devices;
pub mod layers;
pub mod passives;
pub mod rules;

pub use devices::Polarity;
pub use layers::Layer;
pub use rules::{recipe, rule};

// kit name of the limits files this project serves
pub const KIT: &str = "sky130";
