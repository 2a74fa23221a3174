// ----------------------------------------------------------------------------
// column.rs        stacked tiles beside a met3 routing channel
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::kit::recipe::{CHANNEL_EDGE, CHANNEL_PITCH, CHANNEL_TRACK, CHANNEL_TRACK_LENGTH, LANDING, VIA2_PITCH};
use crate::kit::{rule, Layer};
use crate::layout::geometry::{Cell, Pin, Rect};
use crate::layout::miller::cut_array;
use crate::layout::own_rules::gap;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Track {
    pub net: String,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Column {
    pub cell: Cell,
    pub tracks: Vec<Track>,
    // met2 from each pin to its track, and landing pads
    pub runs: Vec<Track>,
    // lower left corner of each given cell's boundary, in column order
    pub origins: Vec<(i64, i64)>,
    pub channel_width: i64,
}

pub fn channel_width(tracks: usize) -> i64 {
    CHANNEL_EDGE + tracks as i64 * CHANNEL_PITCH
}

// Left edge of each track and the channel's width, for tracks of the given
// widths at the channel's spacing
fn track_edges(widths: &[i64]) -> (Vec<i64>, i64) {
    let space = CHANNEL_PITCH - CHANNEL_TRACK;
    let mut edges = Vec::new();
    let mut x = CHANNEL_EDGE;
    for width in widths {
        edges.push(x);
        x += width + space;
    }
    (edges, x)
}

pub fn column<S: AsRef<str>>(name: &str, cells: &[Cell], ports: &[S]) -> Result<Cell, String> {
    stack(name, cells, ports).map(|c| c.cell)
}

// ----------------------------------------------------------------------------
// Spacing between stacked cells
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    Nwell,
    WellDiff,
    PTap,
    NDiff,
    Diff,
    Tap,
    Hvntm,
}

// least distance between a kind in one cell and a kind in its neighbour
const SPACINGS: [(Kind, Kind, i64); 8] = [
    (Kind::Nwell, Kind::NDiff, rule::NWELL_TO_MV_NDIFF),
    (Kind::Nwell, Kind::PTap, rule::NWELL_TO_MV_PTAP),
    (Kind::WellDiff, Kind::PTap, rule::WELL_DIFF_TO_PTAP),
    (Kind::NDiff, Kind::PTap, rule::MV_NDIFF_TO_PTAP),
    (Kind::Hvntm, Kind::PTap, rule::HVNTM_TO_PTAP),
    (Kind::Diff, Kind::Diff, rule::MV_DIFF_SPACE),
    (Kind::Diff, Kind::Tap, rule::TAP_SPACE),
    (Kind::Tap, Kind::Tap, rule::TAP_SPACE),
];

// Layers that either join across the seam or keep their spacing. Joined
// n-wells make one well, so stacked PMOS cells must share their well net.
const JOINED: [(Layer, i64); 3] = [
    (Layer::Nwell, rule::MV_NWELL_SPACE),
    (Layer::Hvi, rule::HVI_SPACE),
    (Layer::Hvntm, rule::HVNTM_SPACE),
];

fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
}

fn kinds(cell: &Cell) -> BTreeMap<Kind, Vec<Rect>> {
    let nwell = rects(cell, Layer::Nwell);
    let nsdm = rects(cell, Layer::Nsdm);
    let psdm = rects(cell, Layer::Psdm);
    let diff = rects(cell, Layer::Diff);
    let tap = rects(cell, Layer::Tap);
    let under = |r: &Rect, layer: &[Rect]| layer.iter().any(|w| w.overlaps(r));

    let well_diff = diff.iter().chain(&tap).filter(|r| under(r, &nwell)).copied().collect();
    let p_tap = tap.iter().filter(|r| under(r, &psdm) && !under(r, &nwell)).copied().collect();
    let n_diff = diff.iter().filter(|r| under(r, &nsdm) && !under(r, &nwell)).copied().collect();
    BTreeMap::from([
        (Kind::Nwell, nwell),
        (Kind::WellDiff, well_diff),
        (Kind::PTap, p_tap),
        (Kind::NDiff, n_diff),
        (Kind::Diff, diff),
        (Kind::Tap, tap),
        (Kind::Hvntm, rects(cell, Layer::Hvntm)),
    ])
}

// distance in from the top and bottom edges to the nearest shape
fn from_top(cell: &Cell, shapes: &[Rect]) -> Option<i64> {
    shapes.iter().map(|r| cell.boundary.y1 - r.y1).min()
}

fn from_bottom(cell: &Cell, shapes: &[Rect]) -> Option<i64> {
    shapes.iter().map(|r| r.y0 - cell.boundary.y0).min()
}

// Gap between the boundaries of two stacked cells. Distances are taken in y
// alone, which can only overstate what the rules need.
pub fn spacing(lower: &Cell, upper: &Cell) -> i64 {
    let below = kinds(lower);
    let above = kinds(upper);
    let mut least = 0;
    for (a, b, distance) in SPACINGS {
        for (low, high) in [(a, b), (b, a)] {
            if let (Some(down), Some(up)) = (from_top(lower, &below[&low]), from_bottom(upper, &above[&high])) {
                least = least.max(distance - down - up);
            }
        }
    }
    for (layer, distance) in JOINED {
        match (from_top(lower, &rects(lower, layer)), from_bottom(upper, &rects(upper, layer))) {
            (Some(0), Some(0)) => {}
            (Some(down), Some(up)) => least = least.max(distance - down - up),
            _ => {}
        }
    }
    (least + rule::GRID - 1).div_euclid(rule::GRID) * rule::GRID
}

// fills the seam between layers that reach both facing edges
fn bridges(lower: &Cell, upper: &Cell) -> Vec<(Layer, Rect)> {
    let mut filled = Vec::new();
    if upper.boundary.y0 == lower.boundary.y1 {
        return filled;
    }
    for (layer, _) in JOINED {
        let tops: Vec<Rect> = rects(lower, layer).into_iter().filter(|r| r.y1 == lower.boundary.y1).collect();
        let bottoms: Vec<Rect> = rects(upper, layer).into_iter().filter(|r| r.y0 == upper.boundary.y0).collect();
        for t in &tops {
            for b in &bottoms {
                let (x0, x1) = (t.x0.max(b.x0), t.x1.min(b.x1));
                if x1 > x0 {
                    filled.push((layer, Rect::new(x0, t.y1, x1, b.y0)));
                }
            }
        }
    }
    filled
}

fn snap(value: i64) -> i64 {
    value.div_euclid(rule::GRID) * rule::GRID
}

fn moved(cell: &Cell, dx: i64, dy: i64) -> Cell {
    cell.moved(dx, dy)
}

// ----------------------------------------------------------------------------
// Input checks
// ----------------------------------------------------------------------------

fn check_inputs(name: &str, cells: &[Cell], ports: &[String]) -> Result<(), String> {
    if cells.is_empty() {
        return Err(format!("{name}: no cells to stack"));
    }
    let mut given = BTreeSet::new();
    for port in ports {
        if port.trim().is_empty() || !given.insert(port) {
            return Err(format!("{name}: port '{port}' is blank or listed twice"));
        }
    }
    for cell in cells {
        if cell.pins.is_empty() {
            return Err(format!("{name}: cell {} has no pins to route", cell.name));
        }
        if cell.boundary.width() <= 0 || cell.boundary.height() <= 0 {
            return Err(format!("{name}: cell {} has no boundary", cell.name));
        }
        for pin in &cell.pins {
            if pin.layer != Layer::Met2 {
                return Err(format!("{name}: pin {} of {} is on {:?}, not met2", pin.net, cell.name, pin.layer));
            }
            if pin.rect.x0 != cell.boundary.x0 {
                return Err(format!("{name}: pin {} of {} is off the cell's left edge", pin.net, cell.name));
            }
            if pin.rect.height() < rule::MET2_WIDTH || pin.rect.width() < rule::MET2_WIDTH {
                return Err(format!("{name}: pin {} of {} is narrower than met2 allows", pin.net, cell.name));
            }
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Column
// ----------------------------------------------------------------------------

// Cells are placed bottom to top in the order given, left edges aligned on
// the channel. Every net on two or more pins, and every port, gets one met3
// track, and each of its pins runs left on met2 to a via2 on that track.
pub fn stack<S: AsRef<str>>(name: &str, cells: &[Cell], ports: &[S]) -> Result<Column, String> {
    stack_with(name, cells, ports, &[])
}

// As stack, with the tracks of the nets in wide drawn at the width given
// there, each landing taking a row of via2 across the track
pub fn stack_with<S: AsRef<str>>(name: &str, cells: &[Cell], ports: &[S], wide: &[(&str, i64)]) -> Result<Column, String> {
    let ports: Vec<String> = ports.iter().map(|p| p.as_ref().to_string()).collect();
    check_inputs(name, cells, &ports)?;
    for (net, width) in wide {
        if *width < CHANNEL_TRACK || width % (2 * rule::GRID) != 0 {
            return Err(format!("{name}: track of {net} {width} nm wide is under {CHANNEL_TRACK} nm or off the grid"));
        }
    }

    // tracks for the ports, then for shared nets by name
    let mut pins_of: BTreeMap<&str, usize> = BTreeMap::new();
    for pin in cells.iter().flat_map(|c| &c.pins) {
        *pins_of.entry(pin.net.as_str()).or_default() += 1;
    }
    if let Some(port) = ports.iter().find(|p| !pins_of.contains_key(p.as_str())) {
        return Err(format!("{name}: port {port} is on no pin of any cell"));
    }
    let mut nets = ports.clone();
    nets.extend(pins_of.iter().filter(|(net, count)| **count > 1 && !ports.iter().any(|p| p == *net)).map(|(net, _)| net.to_string()));
    if let Some((net, _)) = wide.iter().find(|(net, _)| !nets.iter().any(|n| n == net)) {
        return Err(format!("{name}: wide track asked for {net}, which has no track"));
    }
    let widths: Vec<i64> = nets.iter().map(|n| wide.iter().find(|(w, _)| w == n).map_or(CHANNEL_TRACK, |(_, w)| *w)).collect();
    let (edges, width) = track_edges(&widths);
    let track_x = |net: &str| nets.iter().position(|n| n == net).map(|k| edges[k]);
    let track_width = |net: &str| nets.iter().position(|n| n == net).map_or(CHANNEL_TRACK, |k| widths[k]);

    // stack
    let mut placed: Vec<Cell> = Vec::new();
    let mut seams = Vec::new();
    for cell in cells {
        let y = match placed.last() {
            Some(below) => below.boundary.y1 + spacing(below, cell),
            None => 0,
        };
        let here = moved(cell, width - cell.boundary.x0, y - cell.boundary.y0);
        if let Some(below) = placed.last() {
            seams.extend(bridges(below, &here));
        }
        placed.push(here);
    }

    let mut out = Cell::new(name);
    for shape in placed.iter().flat_map(|c| &c.shapes).filter(|s| s.layer != Layer::Boundary) {
        out.shapes.push(shape.clone());
    }
    for (layer, rect) in seams {
        out.add(layer, rect);
    }

    // each port leaves from its lowest pin
    let routed: Vec<&Pin> = placed.iter().flat_map(|c| &c.pins).filter(|p| track_x(&p.net).is_some()).collect();
    let mut exits: BTreeMap<&str, usize> = BTreeMap::new();
    for (index, pin) in routed.iter().enumerate() {
        if ports.contains(&pin.net) {
            let lowest = exits.entry(pin.net.as_str()).or_insert(index);
            if (pin.rect.y0, pin.rect.x0) < (routed[*lowest].rect.y0, routed[*lowest].rect.x0) {
                *lowest = index;
            }
        }
    }

    // met2 runs and via2 landings
    let mut metal: Vec<(&str, Rect)> = Vec::new();
    let mut landings: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for (index, pin) in routed.iter().enumerate() {
        let x = track_x(&pin.net).unwrap();
        let across = track_width(&pin.net);
        let cy = snap(pin.rect.centre().1);
        let exit = exits.get(pin.net.as_str()) == Some(&index);
        let start = if exit { 0 } else { x };
        metal.push((&pin.net, Rect::new(start, pin.rect.y0, pin.rect.x1, pin.rect.y1)));
        let mut reach = pin.rect;
        if pin.rect.height() < LANDING {
            let pad = Rect::new(x, cy - LANDING / 2, x + across, cy + LANDING / 2);
            metal.push((&pin.net, pad));
            reach = pad;
        }
        landings.entry(&pin.net).or_default().push(Rect::new(x, reach.y0, x + across, reach.y1));
        if exit {
            out.pin(&pin.net, Layer::Met2, Rect::new(0, pin.rect.y0, CHANNEL_EDGE, pin.rect.y1));
        }
    }
    for (index, (net, rect)) in metal.iter().enumerate() {
        for (other, near) in &metal[index + 1..] {
            let apart = gap(rect, near);
            if net != other && apart < rule::MET2_SPACE as f64 {
                return Err(format!("{name}: met2 of {net} and {other} come {:.3} um apart in the channel", apart / 1000.0));
            }
        }
    }
    for (_, rect) in &metal {
        out.add(Layer::Met2, *rect);
    }
    let runs: Vec<Track> = metal.iter().map(|(net, rect)| Track { net: net.to_string(), rect: *rect }).collect();

    // tracks, one row of via2 per landing unless landings overlap
    let mut tracks = Vec::new();
    for net in &nets {
        let mut spots = landings.remove(net.as_str()).unwrap();
        spots.sort_by_key(|r| (r.y0, r.y1));
        let (low, high) = (spots.iter().map(|r| r.y0).min().unwrap(), spots.iter().map(|r| r.y1).max().unwrap());
        let x = track_x(net).unwrap();
        let across = track_width(net);
        let mut rect = Rect::new(x, low, x + across, high);
        if rect.height() < CHANNEL_TRACK_LENGTH {
            let (_, cy) = rect.centre();
            let cy = snap(cy);
            rect = Rect::new(x, cy - CHANNEL_TRACK_LENGTH / 2, x + across, cy + CHANNEL_TRACK_LENGTH / 2);
        }
        let inset = (CHANNEL_TRACK - rule::VIA2) / 2;
        let mut placed: Vec<Rect> = Vec::new();
        for spot in &spots {
            let cy = snap(spot.centre().1);
            let row = Rect::new(spot.x0 + inset, cy - rule::VIA2 / 2, spot.x1 - inset, cy + rule::VIA2 / 2);
            for via in cut_array(&row, rule::VIA2, VIA2_PITCH) {
                if placed.iter().any(|v| gap(v, &via) < rule::VIA2_SPACE as f64) {
                    continue;
                }
                out.add(Layer::Via2, via);
                placed.push(via);
            }
        }
        out.add(Layer::Met3, rect);
        tracks.push(Track { net: net.clone(), rect });
    }

    // outline
    let top = placed.last().unwrap().boundary.y1;
    let mut outline = Rect::new(0, 0, width, top);
    for cell in &placed {
        outline = outline.union(&cell.boundary);
    }
    out.add(Layer::Boundary, outline);
    out.boundary = outline;

    let origins = placed.iter().map(|c| (c.boundary.x0, c.boundary.y0)).collect();
    Ok(Column { cell: out, tracks, runs, origins, channel_width: width })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Polarity;
    use crate::layout::array;
    use crate::layout::own_rules;
    use crate::layout::placement::GroupKind;
    use crate::sizing::design::{ArrayTile, TileDevice};

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    fn tile(name: &str, polarity: Polarity, nets: &[(&str, &str)]) -> Cell {
        let net = |old: &str| nets.iter().find(|(o, _)| *o == old).unwrap().1.to_string();
        let rail = polarity.rail();
        let device = |side: &str| TileDevice {
            name: format!("m{side}"),
            nets: [net(&format!("D{side}")), net(&format!("G{side}")), net("S"), net(rail)],
            fingers: 2,
        };
        let tile = ArrayTile {
            name: name.into(),
            kind: GroupKind::Pair,
            polarity,
            length_nm: 500,
            finger_width_nm: 420,
            devices: vec![device("1"), device("2")],
        };
        array::draw(&tile).unwrap().cell
    }

    // one shared net (BIAS), every other net apart
    fn nmos() -> Cell {
        tile("nmos", Polarity::N, &[("G1", "BIAS"), ("G2", "GN"), ("D1", "DN"), ("D2", "XN"), ("S", "SN"), ("VSS", "VSS")])
    }

    fn pmos() -> Cell {
        tile("pmos", Polarity::P, &[("G1", "BIAS"), ("G2", "GP"), ("D1", "DP"), ("D2", "XP"), ("S", "SP"), ("VDD", "VDD")])
    }

    const PORTS: [&str; 4] = ["VSS", "VDD", "DN", "DP"];

    // a bare cell with met2 pins at its left edge
    fn bare(name: &str, pins: &[(&str, i64, i64)]) -> Cell {
        let mut cell = Cell::new(name);
        cell.boundary = Rect::new(0, 0, 6000, 6000);
        for (net, y0, y1) in pins {
            let r = Rect::new(0, *y0, 1000, *y1);
            cell.add(Layer::Met2, r);
            cell.pin(net, Layer::Met2, r);
        }
        cell
    }

    fn placed_pins(built: &Column, cells: &[Cell]) -> Vec<Pin> {
        let mut pins = Vec::new();
        for (cell, (x, y)) in cells.iter().zip(&built.origins) {
            let (dx, dy) = (x - cell.boundary.x0, y - cell.boundary.y0);
            pins.extend(moved(cell, dx, dy).pins);
        }
        pins
    }

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        rects(cell, layer)
    }

    // ------------------------------------------------------------------------
    // Connectivity of met2, via2 and met3
    // ------------------------------------------------------------------------

    fn touch(a: &Rect, b: &Rect) -> bool {
        a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
    }

    fn root(parent: &mut Vec<usize>, mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }

    // groups of met2 and met3 shapes joined by touching or by a via2 inside both
    fn groups(cell: &Cell) -> (Vec<(Layer, Rect)>, Vec<usize>) {
        let metal: Vec<(Layer, Rect)> = cell.shapes.iter().filter(|s| matches!(s.layer, Layer::Met2 | Layer::Met3)).map(|s| (s.layer, s.rect)).collect();
        let vias = shapes(cell, Layer::Via2);
        let mut parent: Vec<usize> = (0..metal.len()).collect();
        for i in 0..metal.len() {
            for j in i + 1..metal.len() {
                let (a, b) = (&metal[i], &metal[j]);
                let joined = if a.0 == b.0 { touch(&a.1, &b.1) } else { vias.iter().any(|v| a.1.contains(v) && b.1.contains(v)) };
                if joined {
                    let (ri, rj) = (root(&mut parent, i), root(&mut parent, j));
                    parent[ri] = rj;
                }
            }
        }
        let roots = (0..metal.len()).map(|i| root(&mut parent, i)).collect();
        (metal, roots)
    }

    // nets found on each group, by the pins lying in its met2
    fn nets_by_group(cell: &Cell, pins: &[Pin]) -> BTreeMap<usize, BTreeSet<String>> {
        let (metal, roots) = groups(cell);
        let mut found: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
        for pin in pins {
            for (k, (layer, rect)) in metal.iter().enumerate() {
                if *layer == Layer::Met2 && rect.contains(&pin.rect) {
                    found.entry(roots[k]).or_default().insert(pin.net.clone());
                }
            }
        }
        found
    }

    // ------------------------------------------------------------------------
    // Routing
    // ------------------------------------------------------------------------

    #[test]
    fn every_pin_lands_on_a_track_of_its_own_net() {
        let cells = [nmos(), pmos()];
        let built = stack("case", &cells, &PORTS).unwrap();
        let nets: Vec<&str> = built.tracks.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(nets, vec!["VSS", "VDD", "DN", "DP", "BIAS"]);
        assert_eq!(built.channel_width, CHANNEL_EDGE + 5 * CHANNEL_PITCH);

        let met2 = shapes(&built.cell, Layer::Met2);
        let met3 = shapes(&built.cell, Layer::Met3);
        let vias = shapes(&built.cell, Layer::Via2);
        let mut landed = 0;
        for pin in placed_pins(&built, &cells) {
            let Some(track) = built.tracks.iter().find(|t| t.net == pin.net) else { continue };
            assert!(met3.contains(&track.rect), "{} track not drawn", pin.net);
            let run = met2.iter().find(|r| r.y0 <= pin.rect.y0 && r.y1 >= pin.rect.y1 && r.x0 <= track.rect.x0 && r.x1 >= pin.rect.x0);
            let run = run.unwrap_or_else(|| panic!("no met2 run from pin {} to its track", pin.net));
            assert!(run.overlaps(&track.rect));
            assert!(vias.iter().any(|v| run.contains(v) && track.rect.contains(v)), "no via2 for pin {}", pin.net);
            landed += 1;
        }
        assert_eq!(landed, 6, "two BIAS pins and one pin of each port");
    }

    #[test]
    fn no_met2_of_one_net_touches_another() {
        let cells = [nmos(), pmos()];
        let built = stack("case", &cells, &PORTS).unwrap();
        let mut pins = placed_pins(&built, &cells);
        pins.extend(built.cell.pins.clone());
        let found = nets_by_group(&built.cell, &pins);
        for nets in found.values() {
            assert_eq!(nets.len(), 1, "shorted nets {nets:?}");
        }
        for net in ["BIAS", "VSS", "VDD", "DN", "DP"] {
            let holding = found.values().filter(|nets| nets.contains(net)).count();
            assert_eq!(holding, 1, "{net} is split");
        }

        // met2 of different groups keeps its spacing
        let (metal, roots) = groups(&built.cell);
        for i in 0..metal.len() {
            for j in i + 1..metal.len() {
                if metal[i].0 == Layer::Met2 && metal[j].0 == Layer::Met2 && roots[i] != roots[j] {
                    assert!(gap(&metal[i].1, &metal[j].1) >= rule::MET2_SPACE as f64, "{:?} {:?}", metal[i].1, metal[j].1);
                }
            }
        }
    }

    #[test]
    fn tracks_do_not_hang_on_cell_order() {
        let forward = stack("case", &[nmos(), pmos()], &PORTS).unwrap();
        let backward = stack("case", &[pmos(), nmos()], &PORTS).unwrap();
        let across = |c: &Column| c.tracks.iter().map(|t| (t.net.clone(), t.rect.x0, t.rect.x1)).collect::<Vec<_>>();
        assert_eq!(across(&forward), across(&backward));
        assert_eq!(forward.channel_width, backward.channel_width);
        assert_eq!(forward.cell.boundary, backward.cell.boundary);
    }

    #[test]
    fn a_lone_pin_off_the_ports_is_left_alone() {
        let cells = [nmos(), pmos()];
        let built = stack("case", &cells, &PORTS).unwrap();
        let lone = placed_pins(&built, &cells).into_iter().find(|p| p.net == "SN").unwrap();
        assert!(built.tracks.iter().all(|t| t.net != "SN"));
        assert!(built.cell.pins.iter().all(|p| p.net != "SN"));
        let edge = built.origins[0].0;
        let channel = Rect::new(0, lone.rect.y0, edge, lone.rect.y1);
        assert!(shapes(&built.cell, Layer::Met2).iter().all(|r| !r.overlaps(&channel)), "met2 drawn from the lone pin");
    }

    #[test]
    fn ports_are_labelled_once_at_the_left_edge() {
        let built = stack("case", &[nmos(), pmos()], &PORTS).unwrap();
        let labelled: Vec<&str> = built.cell.pins.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(labelled, vec!["VSS", "DN", "VDD", "DP"]);
        for pin in &built.cell.pins {
            assert_eq!((pin.layer, pin.rect.x0), (Layer::Met2, built.cell.boundary.x0));
        }
        assert_eq!(own_rules::check(&built.cell), Vec::<String>::new());
    }

    #[test]
    fn a_port_on_a_single_pin_gets_a_track_long_enough_for_met3() {
        let built = stack("case", &[bare("one", &[("A", 1000, 1400)])], &["A"]).unwrap();
        let track = &built.tracks[0].rect;
        assert!(track.width() * track.height() >= rule::MET3_AREA);
        assert!(track.height() >= CHANNEL_TRACK_LENGTH);
    }

    #[test]
    fn a_port_leaves_from_its_lowest_pin_in_either_order() {
        let low_first = bare("low_first", &[("A", 1000, 1400), ("A", 3000, 3400)]);
        let high_first = bare("high_first", &[("A", 3000, 3400), ("A", 1000, 1400)]);
        for cell in [low_first, high_first] {
            let built = stack("case", &[cell], &["A"]).unwrap();
            assert_eq!(built.cell.pins.len(), 1);
            assert_eq!(built.cell.pins[0].rect, Rect::new(0, 1000, CHANNEL_EDGE, 1400));
            assert_eq!(built.tracks[0].rect, Rect::new(CHANNEL_EDGE, 1000, CHANNEL_EDGE + CHANNEL_TRACK, 3400));
        }
    }

    #[test]
    fn a_low_pin_gets_a_landing() {
        let built = stack("case", &[bare("low", &[("A", 1000, 1140), ("A", 3000, 3140)])], &[] as &[&str]).unwrap();
        let vias = shapes(&built.cell, Layer::Via2);
        assert_eq!(vias.len(), 2);
        for via in &vias {
            let landing = shapes(&built.cell, Layer::Met2).into_iter().find(|r| r.contains(&via.grow(rule::MET2_AROUND_VIA2_ADJACENT)));
            assert!(landing.is_some(), "via2 at {via:?} has no met2 landing");
        }
    }

    #[test]
    fn channel_met2_spacing_at_and_past_the_limit() {
        let at = bare("at", &[("A", 1000, 1400), ("B", 1540, 1940)]);
        assert!(stack("case", &[at], &["A", "B"]).is_ok());
        let past = bare("past", &[("A", 1000, 1400), ("B", 1535, 1935)]);
        let refused = stack("case", &[past], &["A", "B"]).unwrap_err();
        assert!(refused.contains("0.135 um apart"), "{refused}");
    }

    #[test]
    fn wide_tracks_widen_the_channel_and_take_a_row_of_vias() {
        let cells = [nmos(), pmos()];
        let built = stack_with("case", &cells, &PORTS, &[("VDD", 2000), ("VSS", 1200)]).unwrap();
        let width = |net: &str| built.tracks.iter().find(|t| t.net == net).unwrap().rect.width();
        assert_eq!((width("VSS"), width("VDD"), width("DN"), width("BIAS")), (1200, 2000, CHANNEL_TRACK, CHANNEL_TRACK));
        assert_eq!(built.channel_width, CHANNEL_EDGE + 5 * CHANNEL_PITCH + 800 + 1600);

        // tracks keep the channel's spacing
        let mut across: Vec<Rect> = built.tracks.iter().map(|t| t.rect).collect();
        across.sort_by_key(|r| r.x0);
        for pair in across.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x1, CHANNEL_PITCH - CHANNEL_TRACK);
        }

        // every via2 inside its track and its run, five across the VDD track
        let met2 = shapes(&built.cell, Layer::Met2);
        let vias = shapes(&built.cell, Layer::Via2);
        for via in &vias {
            assert!(built.tracks.iter().any(|t| t.rect.grow(-rule::MET3_AROUND_VIA2).contains(via)), "{via:?}");
            assert!(met2.iter().any(|m| m.grow(-rule::MET2_AROUND_VIA2).contains(via)), "{via:?}");
        }
        let vdd = built.tracks.iter().find(|t| t.net == "VDD").unwrap().rect;
        assert_eq!(vias.iter().filter(|v| vdd.contains(v)).count(), 5);
        for (i, a) in vias.iter().enumerate() {
            for b in &vias[i + 1..] {
                assert!(gap(a, b) >= rule::VIA2_SPACE as f64);
            }
        }
        assert_eq!(own_rules::check(&built.cell), Vec::<String>::new());
    }

    #[test]
    fn wide_tracks_at_and_past_their_limits() {
        let cells = [nmos(), pmos()];
        assert!(stack_with("case", &cells, &PORTS, &[("VDD", CHANNEL_TRACK)]).is_ok());
        let narrow = stack_with("case", &cells, &PORTS, &[("VDD", CHANNEL_TRACK - 10)]).unwrap_err();
        assert!(narrow.contains("under 400 nm"), "{narrow}");
        assert!(stack_with("case", &cells, &PORTS, &[("VDD", 1005)]).unwrap_err().contains("off the grid"));
        assert!(stack_with("case", &cells, &PORTS, &[("SN", 1000)]).unwrap_err().contains("SN, which has no track"));
    }

    // ------------------------------------------------------------------------
    // Refusals
    // ------------------------------------------------------------------------

    #[test]
    fn bad_inputs_are_refused() {
        let mut no_pins = nmos();
        no_pins.pins.clear();
        let refused = stack("case", &[pmos(), no_pins], &["VDD"]).unwrap_err();
        assert!(refused.contains("has no pins"), "{refused}");

        assert!(stack("case", &[], &["VDD"]).unwrap_err().contains("no cells"));

        let mut on_met1 = pmos();
        on_met1.pins[0].layer = Layer::Met1;
        assert!(stack("case", &[on_met1], &["VDD"]).unwrap_err().contains("not met2"));

        let mut inside = pmos();
        inside.pins[0].rect.x0 += 5;
        assert!(stack("case", &[inside], &["VDD"]).unwrap_err().contains("left edge"));

        assert!(stack("case", &[pmos()], &["NOWHERE"]).unwrap_err().contains("on no pin"));
        assert!(stack("case", &[pmos()], &["VDD", "VDD"]).unwrap_err().contains("twice"));
        assert!(stack("case", &[pmos()], &[""]).unwrap_err().contains("blank"));

        let mut empty = bare("empty", &[("A", 1000, 1400)]);
        empty.boundary = Rect::new(0, 0, 0, 0);
        empty.pins[0].rect = Rect::new(0, 0, 0, 0);
        assert!(stack("case", &[empty], &["A"]).is_err());
    }

    // ------------------------------------------------------------------------
    // Spacing between cells
    // ------------------------------------------------------------------------

    // an n-well cell with an N+ tap, its distances to the top and bottom edges
    fn well(top: i64, bottom: i64) -> Cell {
        let mut cell = Cell::new("well");
        cell.boundary = Rect::new(0, 0, 5000, 5000);
        cell.add(Layer::Nwell, cell.boundary);
        let tap = Rect::new(1000, bottom, 4000, 5000 - top);
        cell.add(Layer::Tap, tap);
        cell.add(Layer::Nsdm, tap.grow(rule::IMPLANT_AROUND_DIFF));
        cell
    }

    // a P+ tap with its distances to the top and bottom edges
    fn substrate(top: i64, bottom: i64) -> Cell {
        let mut cell = Cell::new("substrate");
        cell.boundary = Rect::new(0, 0, 5000, 5000);
        let tap = Rect::new(1000, bottom, 4000, 5000 - top);
        cell.add(Layer::Tap, tap);
        cell.add(Layer::Psdm, tap.grow(rule::IMPLANT_AROUND_DIFF));
        cell
    }

    #[test]
    fn well_to_p_tap_at_and_past_the_limit() {
        // the N+ tap sits far inside, so the well edge to the P+ tap decides
        assert_eq!(spacing(&well(2000, 2000), &substrate(2000, rule::NWELL_TO_MV_PTAP)), 0);
        assert_eq!(spacing(&well(2000, 2000), &substrate(2000, rule::NWELL_TO_MV_PTAP - 5)), 5);
        assert_eq!(spacing(&substrate(rule::NWELL_TO_MV_PTAP - 5, 2000), &well(2000, 2000)), 5);
    }

    #[test]
    fn seam_takes_the_facing_edges_in_either_order() {
        // N+ tap 100 from the well's top, 300 from its bottom; P+ tap 200 and 500
        let (w, s) = (well(100, 300), substrate(200, 500));
        assert_eq!(spacing(&w, &s), rule::WELL_DIFF_TO_PTAP - 100 - 500);
        assert_eq!(spacing(&s, &w), rule::WELL_DIFF_TO_PTAP - 200 - 300);
    }

    #[test]
    fn nearest_shape_to_the_seam_decides_in_either_order() {
        let mut near_first = substrate(2000, 2000);
        let far = Rect::new(1000, 2000, 4000, 2500);
        let near = Rect::new(1000, 4600, 4000, 4700);
        near_first.shapes.clear();
        for tap in [near, far] {
            near_first.add(Layer::Tap, tap);
            near_first.add(Layer::Psdm, tap.grow(rule::IMPLANT_AROUND_DIFF));
        }
        let mut far_first = near_first.clone();
        far_first.shapes.reverse();
        let need = rule::NWELL_TO_MV_PTAP - 300;
        assert_eq!(spacing(&near_first, &well(2000, 2000)), need);
        assert_eq!(spacing(&far_first, &well(2000, 2000)), need);
    }

    #[test]
    fn wells_join_or_keep_apart() {
        assert_eq!(spacing(&well(2000, 2000), &well(2000, 2000)), 0);
        let mut short = well(2000, 2000);
        short.shapes[0].rect.y0 = 100;
        assert_eq!(spacing(&well(2000, 2000), &short), rule::MV_NWELL_SPACE - 100);
        assert_eq!(spacing(&short, &well(2000, 2000)), 0);
    }

    #[test]
    fn joined_layers_are_bridged_across_a_gap() {
        let mut lower = well(2000, 2000);
        lower.add(Layer::Hvi, lower.boundary);
        let mut upper = moved(&well(2000, 2000), 0, 5200);
        upper.add(Layer::Hvi, upper.boundary);
        let filled = bridges(&lower, &upper);
        assert!(filled.contains(&(Layer::Nwell, Rect::new(0, 5000, 5000, 5200))));
        assert!(filled.contains(&(Layer::Hvi, Rect::new(0, 5000, 5000, 5200))));
        assert!(bridges(&lower, &moved(&well(2000, 2000), 0, 5000)).is_empty());
    }

    #[test]
    fn drawn_tiles_keep_the_well_off_the_p_tap_ring() {
        // the tile margin outside an NMOS ring is 30 nm short of hvdifftap.20
        let (n, p) = (nmos(), pmos());
        let short = rule::NWELL_TO_MV_PTAP - crate::kit::recipe::EDGE;
        assert_eq!(spacing(&n, &p), short);
        assert_eq!(spacing(&p, &n), short);
        assert_eq!(spacing(&p, &p), 0);
        assert_eq!(spacing(&n, &n), 0);

        let cells = [n.clone(), p.clone(), p, n];
        let built = stack("case", &cells, &PORTS).unwrap();
        let heights: i64 = cells.iter().map(|c| c.boundary.height()).sum();
        assert_eq!(built.cell.boundary.height(), heights + 2 * short);
        let seams = shapes(&built.cell, Layer::Hvi).into_iter().filter(|r| r.height() == short).count();
        assert_eq!(seams, 2, "hvi bridged across both seams");
        assert_eq!(own_rules::check(&built.cell), Vec::<String>::new());

        // abutted, the seam breaks hvdifftap.20, which the own check sees
        let mut abutted = nmos();
        abutted.shapes.extend(moved(&pmos(), 0, abutted.boundary.y1).shapes);
        assert!(own_rules::check(&abutted).iter().any(|f| f.contains("nwell and P+ tap")));
    }
}
