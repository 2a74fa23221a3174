// ----------------------------------------------------------------------------
// passives.rs      res_xhigh_po and cap_mim_m3_1 of the SKY130 kit
// ----------------------------------------------------------------------------

pub const RESISTOR_MODEL: &str = "sky130_fd_pr__res_xhigh_po";
pub const CAPACITOR_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";
pub const CAPACITOR_SHORT_NAME: &str = "cap_mim_m3_1";

// ----------------------------------------------------------------------------
// res_xhigh_po
// ----------------------------------------------------------------------------

// sheet resistance at the typical corner and its spread, ohm per square
pub const SHEET: f64 = 2000.0;
pub const SHEET_SPREAD: f64 = 300.0;

// length the model takes off the drawn body, um
pub const LENGTH_LOSS: f64 = 0.0592;

pub fn effective_width(w: f64) -> f64 {
    w - 0.056 - 0.0672 * (0.69 - w).max(0.0)
}

// one contact head, ohm
pub fn head(w: f64) -> f64 {
    188.2 / (effective_width(w) + 1.41)
}

// body temperature coefficients about 25 C
pub fn body_tc1(sheet: f64) -> f64 {
    -1.47e-3 - 5e-7 * sheet
}

pub const BODY_TC2: f64 = 2.7e-6;
pub const HEAD_TC1: f64 = -4.3e-4;
pub const HEAD_TC2: f64 = -1.3e-5;
pub const TC_REFERENCE: f64 = 25.0;

// ----------------------------------------------------------------------------
// cap_mim_m3_1
// ----------------------------------------------------------------------------

// capacitance per area at the typical, high and low corners, F/um2
pub const MIM_F_PER_UM2: f64 = 2.0e-15;
pub const MIM_F_PER_UM2_HIGH: f64 = 2.23e-15;
pub const MIM_F_PER_UM2_LOW: f64 = 1.78e-15;
