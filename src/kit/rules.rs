// ----------------------------------------------------------------------------
// rules.rs         SKY130 drawing rules and recipe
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

    // met2, via2 and met3
    pub const MET2_WIDTH: i64 = 140; // m2.1
    pub const MET2_SPACE: i64 = 140; // m2.2
    pub const MET2_AREA: i64 = 67_600; // m2.6, nm2
    pub const VIA2: i64 = 200; // via2.1a
    pub const VIA2_SPACE: i64 = 200; // via2.2
    pub const MET2_AROUND_VIA2: i64 = 40; // via2.4
    pub const MET2_AROUND_VIA2_ADJACENT: i64 = 85; // via2.4a, on one of two adjacent sides
    pub const MET3_AROUND_VIA2: i64 = 65; // m3.4
    pub const MET3_WIDTH: i64 = 300; // m3.1
    pub const MET3_SPACE: i64 = 300; // m3.2
    pub const MET3_WIDE_SPACE: i64 = 400; // m3.3c, m3.3d, metal over 3 um wide
    pub const MET3_AREA: i64 = 240_000; // m3.6, nm2

    // implants and wells
    pub const IMPLANT_AROUND_DIFF: i64 = 125; // nsd.5a, psd.5a
    pub const HVNTM_AROUND_NDIFF: i64 = 185; // hvntm.3
    pub const NWELL_AROUND_MV_TAP: i64 = 330; // diff/tap.19
    pub const HVI_AROUND_DIFF: i64 = 180; // hvdifftap.22
    pub const HVNTM_TO_PTAP: i64 = 185; // hvntm.5, hvntm.6a
    pub const IMPLANT_TO_OTHER_DIFF: i64 = 130; // nsd.7, psd.7
    pub const TAP_REACH: i64 = 15_000; // LU.2, LU.3

    // between neighbouring tiles
    pub const TAP_SPACE: i64 = 270; // difftap.3
    pub const NWELL_TO_MV_NDIFF: i64 = 430; // hvdifftap.18
    pub const NWELL_TO_MV_PTAP: i64 = 430; // hvdifftap.20
    pub const WELL_DIFF_TO_PTAP: i64 = 760; // hvdifftap.20 with hvdifftap.19, as Magic checks it
    pub const MV_NWELL_SPACE: i64 = 2_000; // hvnwell.8
    pub const HVI_SPACE: i64 = 700; // hvi.5
    pub const HVNTM_SPACE: i64 = 700; // hvntm.2

    // via3, every cut exactly this square
    pub const VIA3: i64 = 200; // via3.1
    pub const VIA3_SPACE: i64 = 200; // via3.2
    pub const MET3_AROUND_VIA3: i64 = 60; // via3.4
    pub const MET3_AROUND_VIA3_ADJACENT: i64 = 90; // via3.5
    pub const MET4_AROUND_VIA3: i64 = 65; // m4.3

    // met4
    pub const MET4_WIDTH: i64 = 300; // m4.1
    pub const MET4_SPACE: i64 = 300; // m4.2
    pub const MET4_WIDE_SPACE: i64 = 400; // m4.5a, m4.5b
    pub const MET4_AREA: i64 = 240_000; // m4.4a, nm2

    // cap_mim_m3_1
    pub const CAPM_WIDTH: i64 = 1000; // capm.1
    pub const CAPM_SPACE: i64 = 840; // capm.2a
    pub const BOTTOM_PLATE_SPACE: i64 = 1200; // capm.2b, between capm grown by capm.3
    pub const MET3_AROUND_CAPM: i64 = 140; // capm.3
    pub const CAPM_AROUND_VIA3: i64 = 140; // capm.4
    pub const CAPM_TO_VIA3: i64 = 140; // capm.5
    pub const CAPM_TO_VIA2: i64 = 140; // capm.8
    pub const CAPM_TO_MET3: i64 = 500; // capm.11
    // Magic's deck holds other met3 1.34 um off capm under capm.11, which is
    // capm.2b plus capm.3, so that sum is the distance to keep.
    pub const CAPM_TO_OTHER_MET3: i64 = BOTTOM_PLATE_SPACE + MET3_AROUND_CAPM;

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

    // routing channel, one vertical met3 track per net
    pub const CHANNEL_TRACK: i64 = 400;
    pub const CHANNEL_PITCH: i64 = 800;
    pub const CHANNEL_EDGE: i64 = 400;
    pub const CHANNEL_TRACK_LENGTH: i64 = 600;
    pub const LANDING: i64 = 400;

    // upper vias in arrays
    pub const VIA2_PITCH: i64 = 400;
    pub const VIA3_PITCH: i64 = 400;
    pub const LIP_VIA2_PITCH: i64 = 800;

    // MIM plates
    pub const TOP_CONTACT_INSET: i64 = 200;
    pub const PLATE_MARGIN: i64 = 500;
    pub const PLATE_LIP: i64 = 1000;
    pub const LIP_VIA2_FROM_EDGE: i64 = 300;
    pub const SPINE: i64 = 400;
    pub const PLATE_GAP: i64 = 2000;

    // top-plate landing: met4 arm onto a met3 island
    pub const ISLAND_WIDTH: i64 = 2000;
    pub const ISLAND_HEIGHT: i64 = 1000;
    pub const ISLAND_GAP: i64 = 1000;
    pub const ISLAND_VIA_INSET: i64 = 200;
    pub const ARM: i64 = 1000;

    // met2 ports and the tile's clear border
    pub const PIN_LENGTH: i64 = 1000;
    pub const PLATE_EDGE: i64 = 1000;

    // supply tracks of the top channel
    pub const SUPPLY_TRACK: i64 = 2000;

    // local met3 track over the tiles' left margin, clear of the channel
    pub const LOCAL_TRACK: i64 = 400;
    pub const LOCAL_TRACK_INSET: i64 = 200;

    // outer guard ring, from the block's shapes to the ring's inner edge
    pub const GUARD_GAP: i64 = 2000;
    pub const GUARD_TIE: i64 = 400;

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

        // a diffusion break leaves one gate length between the pieces
        assert!(MV_GATE_LENGTH >= MV_DIFF_SPACE);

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

    #[test]
    fn channel_grid_meets_the_rules() {
        // met3 track and its via2
        assert!(CHANNEL_TRACK >= MET3_WIDTH);
        assert!(CHANNEL_TRACK >= VIA2 + 2 * MET3_AROUND_VIA2);
        assert!(CHANNEL_PITCH - CHANNEL_TRACK >= MET3_SPACE);
        assert!(CHANNEL_PITCH - CHANNEL_TRACK >= MET3_WIDE_SPACE);
        assert!(CHANNEL_TRACK * CHANNEL_TRACK_LENGTH >= MET3_AREA);
        assert!(CHANNEL_TRACK_LENGTH >= VIA2 + 2 * MET3_AROUND_VIA2);

        // met2 landing across the track and along the run
        assert!(CHANNEL_TRACK >= VIA2 + 2 * MET2_AROUND_VIA2_ADJACENT);
        assert!(LANDING >= VIA2 + 2 * MET2_AROUND_VIA2_ADJACENT);
        assert!(TRACK >= VIA2 + 2 * MET2_AROUND_VIA2);
        assert!(LANDING >= MET2_WIDTH && CHANNEL_TRACK * LANDING >= MET2_AREA);

        // port pin at the column edge
        assert!(CHANNEL_EDGE >= MET2_WIDTH);

        // every value and every half used for centring on the grid
        for value in [CHANNEL_TRACK, CHANNEL_PITCH, CHANNEL_EDGE, CHANNEL_TRACK_LENGTH, LANDING, VIA2] {
            assert_eq!(value % GRID, 0);
            assert_eq!((value / 2) % GRID, 0);
        }
    }

    #[test]
    fn top_recipe_meets_the_rules() {
        // wide supply track: its via2 row and its spacing to the next track
        assert!(SUPPLY_TRACK >= CHANNEL_TRACK && SUPPLY_TRACK >= VIA2 + 2 * MET3_AROUND_VIA2);
        assert!(CHANNEL_PITCH - CHANNEL_TRACK >= MET3_WIDE_SPACE);

        // local track on the pins' met2, clear of the channel and the plates' islands
        assert!(LOCAL_TRACK >= MET3_WIDTH && LOCAL_TRACK >= VIA2 + 2 * MET3_AROUND_VIA2);
        assert!(LOCAL_TRACK_INSET + (LOCAL_TRACK - VIA2) / 2 >= MET2_AROUND_VIA2_ADJACENT);
        assert!(LOCAL_TRACK_INSET + LOCAL_TRACK + MET2_AROUND_VIA2_ADJACENT <= PIN_LENGTH);
        assert!(CHANNEL_PITCH - CHANNEL_TRACK + LOCAL_TRACK_INSET >= MET3_WIDE_SPACE);
        assert!(PLATE_EDGE - LOCAL_TRACK_INSET - LOCAL_TRACK >= MET3_WIDE_SPACE);

        // guard ring: contacts, and the P+ tap clear of every tile's well and N+ tap
        assert!(RING >= CONTACT + 2 * TAP_AROUND_LICON);
        assert!(GUARD_GAP >= NWELL_TO_MV_PTAP && GUARD_GAP + EDGE >= WELL_DIFF_TO_PTAP);
        assert!(GUARD_GAP - IMPLANT_AROUND_DIFF >= IMPLANT_TO_OTHER_DIFF + EDGE);
        assert!(EDGE >= HVI_AROUND_DIFF && EDGE >= IMPLANT_AROUND_DIFF);

        // tie from the ring to the VSS run: a met1 spur and one via
        assert!(GUARD_TIE >= VIA + 2 * MET_AROUND_VIA);
        assert!(GUARD_GAP >= 2 * GUARD_TIE + MET2_SPACE);

        for value in [SUPPLY_TRACK, LOCAL_TRACK, LOCAL_TRACK_INSET, GUARD_GAP, GUARD_TIE] {
            assert_eq!(value % GRID, 0);
            assert_eq!((value / 2) % GRID, 0);
        }
    }

    #[test]
    fn plate_recipe_meets_the_rules() {
        // via arrays
        assert!(VIA2_PITCH - VIA2 >= VIA2_SPACE);
        assert!(VIA3_PITCH - VIA3 >= VIA3_SPACE);
        assert!(LIP_VIA2_PITCH - VIA2 >= VIA2_SPACE);

        // top plate and its contacts
        assert!(TOP_CONTACT_INSET >= CAPM_AROUND_VIA3);
        assert!(CAPM_WIDTH >= VIA3 + 2 * TOP_CONTACT_INSET);
        assert!(TOP_CONTACT_INSET >= MET4_AROUND_VIA3);

        // bottom plate, its lip and the met2 spine under the lip
        assert!(PLATE_MARGIN >= MET3_AROUND_CAPM);
        assert!(LIP_VIA2_FROM_EDGE >= MET3_AROUND_VIA2);
        assert!(PLATE_LIP - LIP_VIA2_FROM_EDGE - VIA2 >= CAPM_TO_VIA2);
        assert!(SPINE >= VIA2 + 2 * MET2_AROUND_VIA2_ADJACENT);

        // two plates side by side
        assert!(PLATE_GAP >= MET3_WIDE_SPACE);
        assert!(PLATE_GAP + 2 * (PLATE_MARGIN - MET3_AROUND_CAPM) >= BOTTOM_PLATE_SPACE);
        assert!(PLATE_GAP + PLATE_MARGIN >= CAPM_TO_OTHER_MET3);
        assert!(PLATE_GAP + 2 * PLATE_MARGIN >= CAPM_SPACE);
        assert!(PLATE_GAP + 2 * PLATE_MARGIN >= MET4_WIDE_SPACE);

        // island clear of the bottom plate and of capm
        assert!(ISLAND_GAP >= MET3_WIDE_SPACE);
        assert!(ISLAND_GAP + PLATE_LIP >= CAPM_TO_OTHER_MET3);
        assert!(ISLAND_GAP + PLATE_LIP >= CAPM_TO_MET3);
        assert!(ISLAND_GAP + PLATE_LIP - VIA3 >= CAPM_TO_VIA3);
        assert!(ISLAND_WIDTH * ISLAND_HEIGHT >= MET3_AREA);
        assert!(ISLAND_VIA_INSET >= MET3_AROUND_VIA3_ADJACENT && ISLAND_VIA_INSET >= MET3_AROUND_VIA2);
        assert!(ISLAND_HEIGHT >= 2 * ISLAND_VIA_INSET + VIA3_PITCH + VIA3);
        assert!(ISLAND_WIDTH >= 4 * ISLAND_VIA_INSET + 2 * (VIA3_PITCH + VIA3));

        // met4 arm and met2 tracks
        assert!(ARM >= MET4_WIDTH && ARM >= VIA3_PITCH + VIA3 + 2 * MET4_AROUND_VIA3);
        assert!(ARM <= ISLAND_HEIGHT && ISLAND_HEIGHT <= CAPM_WIDTH);
        assert!(TRACK >= VIA2 + 2 * MET2_AROUND_VIA2_ADJACENT);

        // a neighbour's met3 drawn up to the boundary clears every capm
        assert!(PLATE_EDGE + PLATE_MARGIN >= CAPM_TO_OTHER_MET3);
        assert!(PLATE_EDGE >= MET3_WIDE_SPACE / 2 && PLATE_EDGE >= MET4_WIDE_SPACE / 2);

        for value in [
            VIA2_PITCH, VIA3_PITCH, LIP_VIA2_PITCH, TOP_CONTACT_INSET, PLATE_MARGIN, PLATE_LIP, LIP_VIA2_FROM_EDGE, SPINE, PLATE_GAP,
            ISLAND_WIDTH, ISLAND_HEIGHT, ISLAND_GAP, ISLAND_VIA_INSET, ARM, PIN_LENGTH, PLATE_EDGE, VIA2 / 2, VIA3 / 2, SPINE / 2, ARM / 2,
        ] {
            assert_eq!(value % GRID, 0, "{value}");
        }
    }
}
