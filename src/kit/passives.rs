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

// The kit draws res_xhigh_po at these widths alone (rpm.1b to rpm.1f), um, and
// Magic names each by the suffix beside it.
pub const FIXED_WIDTHS: [(f64, &str); 5] = [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"), (2.85, "2p85"), (5.73, "5p73")];

pub fn is_fixed_width(w: f64) -> bool {
    FIXED_WIDTHS.iter().any(|(fixed, _)| (fixed - w).abs() < 1e-9)
}

// Width a res_xhigh_po model name carries: Some(None) for the plain model,
// whose width is an instance parameter, None for any other model
pub fn width_of_model(model: &str) -> Option<Option<f64>> {
    let model = model.to_ascii_lowercase();
    let rest = model.strip_prefix(RESISTOR_MODEL)?;
    if rest.is_empty() {
        return Some(None);
    }
    let suffix = rest.strip_prefix('_')?;
    FIXED_WIDTHS.iter().find(|(_, name)| *name == suffix).map(|(w, _)| Some(*w))
}

pub fn effective_width(w: f64) -> f64 {
    w - 0.056 - 0.0672 * (0.69 - w).max(0.0)
}

// one contact head, ohm
pub fn head(w: f64) -> f64 {
    188.2 / (effective_width(w) + 1.41)
}

// one body with its two heads at a sheet resistance, ohm
pub fn resistance(sheet: f64, w: f64, l: f64) -> f64 {
    sheet * (l - LENGTH_LOSS) / effective_width(w) + 2.0 * head(w)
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn model_names_give_their_widths() {
        assert_eq!(width_of_model("sky130_fd_pr__res_xhigh_po"), Some(None));
        assert_eq!(width_of_model("sky130_fd_pr__res_xhigh_po_0p69"), Some(Some(0.69)));
        assert_eq!(width_of_model("SKY130_FD_PR__RES_XHIGH_PO_0P35"), Some(Some(0.35)));
        assert_eq!(width_of_model("sky130_fd_pr__res_xhigh_po_0p70"), None);
        assert_eq!(width_of_model("sky130_fd_pr__res_high_po_0p69"), None);
        assert_eq!(width_of_model("sky130_fd_pr__res_xhigh_pox"), None);
        assert!(is_fixed_width(0.69) && !is_fixed_width(0.7));
    }
}
