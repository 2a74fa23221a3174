// ----------------------------------------------------------------------------
// rules.rs         SKY130 thick-oxide drawing rules and recipe
// ----------------------------------------------------------------------------

// ----------------------------------------------------------------------------
// Kit rules, nm
// ----------------------------------------------------------------------------

pub mod rule {
    pub const GRID: i64 = 5;

    // diffusion and tap
    pub const MV_DIFF_WIDTH: i64 = 290; // diff/tap.14
    pub const MV_DIFF_SPACE: i64 = 300; // diff/tap.15a
    pub const MV_NDIFF_TO_PTAP: i64 = 370; // diff/tap.15b
    pub const DIFF_PAST_GATE: i64 = 250; // poly.7

    // poly
    pub const MV_GATE_LENGTH: i64 = 500;
    pub const POLY_SPACE: i64 = 210; // poly.2
    pub const POLY_PAST_DIFF: i64 = 130; // poly.8

    // contacts
    pub const CONTACT: i64 = 170; // licon.1, mcon.1
    pub const LICON_SPACE: i64 = 170; // licon.2
    pub const LICON_TO_GATE: i64 = 55; // licon.11
    pub const DIFF_AROUND_LICON: i64 = 60; // licon.5c
    pub const TAP_AROUND_LICON: i64 = 120; // licon.7
    pub const POLY_AROUND_LICON: i64 = 80; // licon.8a
    pub const POLY_LICON_TO_PDIFF: i64 = 235; // licon.9 with psdm.5a
    pub const NPC_AROUND_LICON: i64 = 100; // licon.15
    pub const LI_AROUND_LICON: i64 = 80; // li.5
    pub const MCON_SPACE: i64 = 190; // mcon.2
    pub const MET1_AROUND_MCON: i64 = 60; // m1.5

    // metal
    pub const LI_WIDTH: i64 = 170; // li.1
    pub const LI_AREA: i64 = 56_100; // li.6, nm2
    pub const VIA: i64 = 150; // via.1a
    pub const MET_AROUND_VIA: i64 = 85; // via.5a, m2.5

    // implants and wells
    pub const IMPLANT_AROUND_DIFF: i64 = 125; // nsd.5a, psd.5a
    pub const HVNTM_AROUND_NDIFF: i64 = 185; // hvntm.3
    pub const NWELL_AROUND_MV_TAP: i64 = 330; // diff/tap.19
    pub const HVI_AROUND_DIFF: i64 = 180; // hvdifftap.22
    pub const HVNTM_TO_PTAP: i64 = 185; // hvntm.5, hvntm.6a
    pub const IMPLANT_TO_OTHER_DIFF: i64 = 130; // nsd.7, psd.7
    pub const TAP_REACH: i64 = 15_000; // LU.2, LU.3

    // precision poly resistor
    pub const PREC_CONTACT_WIDTH: i64 = 190; // licon.1b
    pub const PREC_CONTACT_LENGTH: i64 = 2_000; // licon.1c
    pub const PREC_ONE_CONTACT_WIDEST: i64 = 690; // rpm.1g, rpm.1h: one licon a head
    pub const PREC_TO_POLY_OR_TAP: i64 = 480; // poly.9
    pub const RPM_AROUND_PREC: i64 = 200; // rpm.3, urpm alike
    pub const RPM_WIDTH: i64 = 1_270; // rpm.1a, urpm.1a
    pub const PSDM_AROUND_PREC: i64 = 110; // rpm.4
    pub const NPC_AROUND_PREC: i64 = 95; // rpm.5, and at most this by npc.5
}

// ----------------------------------------------------------------------------
// Drawing recipe, nm
// ----------------------------------------------------------------------------

// Values chosen from the rules above with room to spare, on the 5 nm grid.
pub mod recipe {
    // diffusion between gates, one licon column centred in it
    pub const CONTACT_GAP: i64 = 400;
    pub const LICON_FROM_DIFF_EDGE: i64 = 120;
    pub const LICON_PITCH: i64 = 340;
    pub const MCON_PITCH: i64 = 400;

    // gate poly below the diffusion, and the contact head above it
    pub const POLY_END: i64 = 150;
    pub const HEAD_GAP: i64 = 300;
    pub const HEAD_TOP: i64 = HEAD_GAP + 170 + 80;

    // metal widths
    pub const STRIP: i64 = 290;
    pub const GATE_PAD: i64 = 230;
    pub const GATE_PAD_HEIGHT: i64 = 370;
    pub const TRACK: i64 = 400;
    pub const TRACK_PITCH: i64 = 800;
    pub const TRACK_GAP: i64 = 300;
    pub const STRAP: i64 = 400;
    pub const STRAP_PITCH: i64 = 800;

    // rings, strips and edges
    pub const RING: i64 = 600;
    pub const RING_GAP: i64 = 300;
    pub const SIDE_GAP: i64 = 700;
    pub const ROW_GAP: i64 = 300;
    pub const STRIP_GAP: i64 = 400;
    pub const RING_LICON_PITCH: i64 = 510;
    pub const EDGE: i64 = 400;

    // Resistor units sit as far apart as poly.9 asks of unrelated poly, as
    // the kit's own resistor generator places them, so their etch matches.
    pub const UNIT_GAP: i64 = 480;
    pub const UNIT_TO_RING: i64 = 600;
    pub const HEAD_LENGTH: i64 = 2_080;
    pub const HEAD_MCONS: usize = 3;
}

#[cfg(test)]
mod tests {
    use super::recipe::*;
    use super::rule::*;

    #[test]
    fn recipe_meets_the_rules() {
        // licon column fits between gates
        assert!(CONTACT_GAP >= CONTACT + 2 * LICON_TO_GATE);
        assert!(CONTACT_GAP / 2 - CONTACT / 2 >= DIFF_AROUND_LICON);
        assert!(CONTACT_GAP >= DIFF_PAST_GATE);
        assert!(LICON_PITCH - CONTACT >= LICON_SPACE);
        assert!(MCON_PITCH - CONTACT >= MCON_SPACE);
        assert!(LICON_FROM_DIFF_EDGE >= DIFF_AROUND_LICON);

        // poly head
        assert!(POLY_END >= POLY_PAST_DIFF);
        assert!(HEAD_GAP >= POLY_LICON_TO_PDIFF);
        assert!(HEAD_TOP - HEAD_GAP - CONTACT >= POLY_AROUND_LICON);
        assert!(GATE_PAD * GATE_PAD_HEIGHT >= LI_AREA);
        assert!(GATE_PAD_HEIGHT >= CONTACT + 2 * LI_AROUND_LICON);

        // metal
        assert!(STRIP - CONTACT >= 2 * MET1_AROUND_MCON);
        assert!(STRIP >= VIA + 2 * 55);
        assert!(TRACK >= VIA + 2 * MET_AROUND_VIA);
        assert!(RING >= CONTACT + 2 * TAP_AROUND_LICON);
        assert!(RING_GAP + HEAD_TOP >= MV_NDIFF_TO_PTAP);

        // grid
        for value in [CONTACT_GAP, POLY_END, HEAD_GAP, HEAD_TOP, STRIP, TRACK, RING, EDGE] {
            assert_eq!(value % GRID, 0);
        }
        assert!(MV_DIFF_SPACE <= ROW_GAP + 2 * POLY_END);
        assert!(POLY_SPACE <= CONTACT_GAP && LI_WIDTH <= GATE_PAD);
        assert!(NWELL_AROUND_MV_TAP <= EDGE);

        // resistor units and heads
        assert!(UNIT_GAP >= PREC_TO_POLY_OR_TAP && UNIT_TO_RING >= PREC_TO_POLY_OR_TAP);
        assert_eq!(HEAD_LENGTH, PREC_CONTACT_LENGTH + POLY_AROUND_LICON);
        assert!(UNIT_GAP >= LI_WIDTH);
        assert!(HEAD_MCONS as i64 * MCON_PITCH <= HEAD_LENGTH);
    }
}
