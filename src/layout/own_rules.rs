// ----------------------------------------------------------------------------
// own_rules.rs     kit rules that neither DRC deck checks
// ----------------------------------------------------------------------------

// Magic reads no drawn hvntm or npc and takes hvi only as a qualifier, and the
// KLayout deck has no enclosure rules for these layers, so a tile could break
// them and still pass sign-off. Magic also spaces a thick-oxide P+ tap or N+
// diffusion from the n-well by the thin-oxide values (0.13 and 0.34 um), so
// stacked tiles are held to hvdifftap.18 and .20 here. The same holds for the
// implants around a res_xhigh_po, which Magic regenerates and the deck never
// measures. Values are the kit's published rules.

use crate::kit::Layer;
use crate::kit::rule::{
    HVI_AROUND_DIFF, HVNTM_AROUND_NDIFF, HVNTM_TO_PTAP, IMPLANT_AROUND_DIFF, IMPLANT_TO_OTHER_DIFF, NPC_AROUND_LICON as NPC_AROUND_POLY_LICON, NWELL_TO_MV_NDIFF,
    NWELL_TO_MV_PTAP,
};
use crate::kit::rule::{NPC_AROUND_PREC, PSDM_AROUND_PREC, RPM_AROUND_PREC};
use crate::layout::geometry::{subtract, Cell, Rect};

// ----------------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------------

pub fn covered(r: &Rect, by: &[Rect]) -> bool {
    let mut left = vec![*r];
    for cut in by.iter().filter(|c| c.overlaps(r)) {
        left = left.iter().flat_map(|piece| subtract(piece, cut)).collect();
        if left.is_empty() {
            return true;
        }
    }
    left.is_empty()
}

// Euclidean gap between two rectangles, 0 when they touch or overlap
pub fn gap(a: &Rect, b: &Rect) -> f64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
    (dx * dx + dy * dy).sqrt()
}

fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
}

fn overlapping(of: &[Rect], with: &[Rect]) -> Vec<Rect> {
    of.iter().filter(|r| with.iter().any(|w| w.overlaps(r))).copied().collect()
}

fn at(r: &Rect) -> String {
    format!("({:.3}, {:.3}) to ({:.3}, {:.3}) um", r.x0 as f64 / 1000.0, r.y0 as f64 / 1000.0, r.x1 as f64 / 1000.0, r.y1 as f64 / 1000.0)
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

pub fn check(cell: &Cell) -> Vec<String> {
    let mut faults = Vec::new();
    let diff = rects(cell, Layer::Diff);
    let tap = rects(cell, Layer::Tap);
    let hvi = rects(cell, Layer::Hvi);
    let hvntm = rects(cell, Layer::Hvntm);
    let nsdm = rects(cell, Layer::Nsdm);
    let psdm = rects(cell, Layer::Psdm);
    let npc = rects(cell, Layer::Npc);
    let licon = rects(cell, Layer::Licon);
    let li1 = rects(cell, Layer::Li1);
    let poly = rects(cell, Layer::Poly);
    let nwell = rects(cell, Layer::Nwell);

    if diff.is_empty() && tap.is_empty() {
        faults.push(format!("{}: no diffusion or tap to check", cell.name));
    }
    let name = &cell.name;
    let enclosure = |inner: &[Rect], outer: &[Rect], margin: i64, what: &str| -> Vec<String> {
        inner
            .iter()
            .filter(|r| !covered(&r.grow(margin), outer))
            .map(|r| format!("{name}: {what} by less than {} um at {}", margin as f64 / 1000.0, at(r)))
            .collect()
    };

    // thick-oxide marker
    faults.extend(enclosure(&diff, &hvi, HVI_AROUND_DIFF, "diffusion outside hvi"));
    faults.extend(enclosure(&tap, &hvi, HVI_AROUND_DIFF, "tap outside hvi"));
    faults.extend(enclosure(&nwell, &hvi, 0, "nwell outside hvi"));

    // implants, by the one each shape sits in
    let n_diff = overlapping(&diff, &nsdm);
    let p_diff = overlapping(&diff, &psdm);
    let n_tap = overlapping(&tap, &nsdm);
    let p_tap = overlapping(&tap, &psdm);
    faults.extend(enclosure(&n_diff, &nsdm, IMPLANT_AROUND_DIFF, "N+ diffusion outside nsdm"));
    faults.extend(enclosure(&p_diff, &psdm, IMPLANT_AROUND_DIFF, "P+ diffusion outside psdm"));
    faults.extend(enclosure(&n_tap, &nsdm, IMPLANT_AROUND_DIFF, "N+ tap outside nsdm"));
    faults.extend(enclosure(&p_tap, &psdm, IMPLANT_AROUND_DIFF, "P+ tap outside psdm"));
    for r in diff.iter().chain(&tap) {
        if !n_diff.contains(r) && !p_diff.contains(r) && !n_tap.contains(r) && !p_tap.contains(r) {
            faults.push(format!("{name}: diffusion or tap with no implant at {}", at(r)));
        }
    }

    // MV N+ diffusion in hvntm, kept off P+ taps
    faults.extend(enclosure(&n_diff, &hvntm, HVNTM_AROUND_NDIFF, "N+ diffusion outside hvntm"));

    // poly contacts in npc, every licon under li1
    let poly_licon = overlapping(&licon, &poly);
    faults.extend(enclosure(&poly_licon, &npc, NPC_AROUND_POLY_LICON, "poly licon outside npc"));
    faults.extend(enclosure(&licon, &li1, 0, "licon outside li1"));

    // precision resistors, heads and all
    let precision = overlapping(&poly, &rects(cell, Layer::PolyRes));
    let urpm = rects(cell, Layer::Urpm);
    faults.extend(enclosure(&precision, &urpm, RPM_AROUND_PREC, "precision resistor outside urpm"));
    faults.extend(enclosure(&precision, &psdm, PSDM_AROUND_PREC, "precision resistor outside psdm"));
    faults.extend(enclosure(&precision, &npc, NPC_AROUND_PREC, "precision resistor outside npc"));

    // spacings
    let spacing = |a: &[Rect], b: &[Rect], least: i64, what: &str| -> Vec<String> {
        let mut found = Vec::new();
        for x in a {
            for y in b {
                let g = gap(x, y);
                if g < least as f64 {
                    found.push(format!("{name}: {what} {:.3} um apart, less than {} um, at {}", g / 1000.0, least as f64 / 1000.0, at(x)));
                }
            }
        }
        found
    };
    faults.extend(spacing(&hvntm, &p_tap, HVNTM_TO_PTAP, "hvntm and P+ tap"));
    faults.extend(spacing(&hvntm, &p_diff, HVNTM_TO_PTAP, "hvntm and P+ diffusion"));
    faults.extend(spacing(&nsdm, &p_tap, IMPLANT_TO_OTHER_DIFF, "nsdm and P+ tap"));
    faults.extend(spacing(&nsdm, &p_diff, IMPLANT_TO_OTHER_DIFF, "nsdm and P+ diffusion"));
    faults.extend(spacing(&psdm, &n_tap, IMPLANT_TO_OTHER_DIFF, "psdm and N+ tap"));
    faults.extend(spacing(&psdm, &n_diff, IMPLANT_TO_OTHER_DIFF, "psdm and N+ diffusion"));
    faults.extend(spacing(&nwell, &p_tap, NWELL_TO_MV_PTAP, "nwell and P+ tap"));
    faults.extend(spacing(&nwell, &n_diff, NWELL_TO_MV_NDIFF, "nwell and N+ diffusion"));
    faults
}

#[cfg(test)]
mod tests {
    use super::*;

    // an N+ diffusion with a P+ tap beside it, every margin at its least
    fn nmos(hvi: i64, hvntm: i64, implant: i64, tap_gap: i64) -> Cell {
        let mut cell = Cell::new("case");
        let d = Rect::new(0, 0, 2000, 1000);
        let t = Rect::new(2000 + tap_gap, 0, 2000 + tap_gap + 300, 1000);
        cell.add(Layer::Diff, d);
        cell.add(Layer::Nsdm, d.grow(implant));
        cell.add(Layer::Hvntm, d.grow(hvntm));
        cell.add(Layer::Tap, t);
        cell.add(Layer::Psdm, t.grow(125));
        cell.add(Layer::Hvi, d.union(&t).grow(hvi));
        cell
    }

    #[test]
    fn margins_at_the_limit_pass() {
        assert_eq!(check(&nmos(180, 185, 125, 370)), Vec::<String>::new());
    }

    #[test]
    fn each_margin_just_short_fails() {
        let hvi = check(&nmos(175, 185, 125, 370));
        assert!(hvi.iter().any(|f| f.contains("outside hvi")), "{hvi:?}");
        let hvntm = check(&nmos(180, 180, 125, 370));
        assert!(hvntm.iter().any(|f| f.contains("outside hvntm")), "{hvntm:?}");
        let implant = check(&nmos(180, 185, 120, 370));
        assert!(implant.iter().any(|f| f.contains("outside nsdm")), "{implant:?}");
        let tap = check(&nmos(180, 185, 125, 365));
        assert!(tap.iter().any(|f| f.contains("hvntm and P+ tap")), "{tap:?}");
    }

    #[test]
    fn missing_layers_fail() {
        let mut bare = nmos(180, 185, 125, 370);
        bare.shapes.retain(|s| s.layer != Layer::Hvntm);
        assert!(check(&bare).iter().any(|f| f.contains("outside hvntm")));
        bare.shapes.retain(|s| s.layer != Layer::Nsdm);
        assert!(check(&bare).iter().any(|f| f.contains("no implant")));
        assert!(!check(&Cell::new("empty")).is_empty());
    }

    #[test]
    fn poly_licon_needs_npc_and_li1() {
        let mut cell = nmos(180, 185, 125, 370);
        let contact = Rect::new(500, 1300, 670, 1470);
        cell.add(Layer::Poly, Rect::new(400, -150, 800, 1550));
        cell.add(Layer::Licon, contact);
        cell.add(Layer::Npc, contact.grow(95));
        let faults = check(&cell);
        assert!(faults.iter().any(|f| f.contains("outside npc")), "{faults:?}");
        assert!(faults.iter().any(|f| f.contains("outside li1")), "{faults:?}");
        cell.add(Layer::Npc, contact.grow(100));
        cell.add(Layer::Li1, contact.grow_xy(0, 80));
        assert_eq!(check(&cell), Vec::<String>::new());
    }

    // an n-well beside the P+ tap and N+ diffusion of nmos(), at a gap from each
    fn beside_well(tap_gap: i64, diff_gap: i64) -> Cell {
        let mut cell = nmos(180, 185, 125, 370);
        let (tap, diff) = (Rect::new(2370, 0, 2670, 1000), Rect::new(0, 0, 2000, 1000));
        cell.add(Layer::Nwell, Rect::new(tap.x1 + tap_gap, 0, tap.x1 + tap_gap + 1000, 1000));
        cell.add(Layer::Nwell, Rect::new(0, diff.y1 + diff_gap, 2000, diff.y1 + diff_gap + 1000));
        cell.add(Layer::Hvi, Rect::new(0, 0, 5000, 3000));
        cell
    }

    // one resistor beside a P+ tap, each implant at the given margin
    fn resistor(urpm: i64, psdm: i64, npc: i64) -> Cell {
        let mut cell = Cell::new("case");
        let poly = Rect::new(0, 0, 690, 17_500);
        cell.add(Layer::Poly, poly);
        cell.add(Layer::PolyRes, Rect::new(0, 2_080, 690, 15_420));
        cell.add(Layer::Urpm, poly.grow(urpm));
        cell.add(Layer::Psdm, poly.grow(psdm));
        cell.add(Layer::Npc, poly.grow(npc));
        let t = Rect::new(2_000, 0, 2_600, 17_500);
        cell.add(Layer::Tap, t);
        cell.add(Layer::Psdm, t.grow(125));
        cell.add(Layer::Hvi, poly.union(&t).grow(180));
        cell
    }

    #[test]
    fn well_spacing_at_and_past_the_limit() {
        assert_eq!(check(&beside_well(430, 430)), Vec::<String>::new());
        let tap = check(&beside_well(425, 430));
        assert!(tap.len() == 1 && tap[0].contains("nwell and P+ tap"), "{tap:?}");
        let diff = check(&beside_well(430, 425));
        assert!(diff.len() == 1 && diff[0].contains("nwell and N+ diffusion"), "{diff:?}");
    }

    #[test]
    fn resistor_implants_at_and_past_the_limit() {
        assert_eq!(check(&resistor(200, 110, 95)), Vec::<String>::new());
        for (case, what) in [(resistor(195, 110, 95), "outside urpm"), (resistor(200, 105, 95), "outside psdm"), (resistor(200, 110, 90), "outside npc")] {
            let faults = check(&case);
            assert!(faults.iter().any(|f| f.contains(what)), "{what}: {faults:?}");
        }
        let mut bare = resistor(200, 110, 95);
        bare.shapes.retain(|s| s.layer != Layer::Urpm);
        assert!(check(&bare).iter().any(|f| f.contains("outside urpm")));
    }

    #[test]
    fn coverage_by_pieces() {
        let r = Rect::new(0, 0, 100, 100);
        assert!(covered(&r, &[Rect::new(0, 0, 50, 100), Rect::new(50, 0, 100, 100)]));
        assert!(!covered(&r, &[Rect::new(0, 0, 50, 100), Rect::new(55, 0, 100, 100)]));
        assert!(!covered(&r, &[]));
        assert_eq!(gap(&Rect::new(0, 0, 10, 10), &Rect::new(13, 14, 20, 20)), 5.0);
        assert_eq!(gap(&Rect::new(13, 14, 20, 20), &Rect::new(0, 0, 10, 10)), 5.0);
    }
}
