// ----------------------------------------------------------------------------
// design.rs        design file and sizing database readers
// ----------------------------------------------------------------------------

use serde::Deserialize;
use std::path::Path;

use crate::kit::devices::{MIN_LENGTH_NM, MIN_WIDTH_NM};
use crate::kit::passives::{self, CAPACITOR_SHORT_NAME};
use crate::kit::{rule, Polarity};
use crate::layout::placement::{self, GroupKind, Member};
use crate::sizing::inputs::{plain_name, Source};

pub use crate::sizing::inputs::InputError as DesignError;

const GRID_NM: i64 = 5;

pub fn to_grid(value_um: f64) -> Option<i64> {
    let nm = (value_um * 1000.0).round() as i64;
    if ((value_um * 1000.0) - nm as f64).abs() > 1e-6 || nm % GRID_NM != 0 {
        None
    } else {
        Some(nm)
    }
}

// ----------------------------------------------------------------------------
// Design file
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Load {
    pub capacitance_pf: f64,
    pub resistance_kohm: f64,
}

// Room kept between a predicted worst figure and its row
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Margins {
    pub input_gm_us: f64,
    pub gain_db: f64,
    pub ugb_pct: f64,
    pub quiescent_pct: f64,
    pub psrr_db: f64,
    pub loop_sigma_mv: f64,
    pub pm_deg: f64,
    pub phase_margin_deg: [f64; 2],
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Lengths {
    pub grid_um: Vec<f64>,
}

// Values the search walks for each knob of the buffer
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Search {
    pub unit_ua: Vec<f64>,
    pub tail_units: Vec<u32>,
    pub cascode_units: Vec<u32>,
    pub stack_units: Vec<u32>,
    pub source_l_um: Vec<f64>,
    pub cascode_l_um: Vec<f64>,
    pub cascode_gm_id: Vec<f64>,
    pub output_l_um: Vec<f64>,
    pub output_scale: Vec<f64>,
    pub floating_scale: Vec<f64>,
    pub class_ab_share: Vec<f64>,
    pub iq_aim_ua: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub topology: String,
    pub finger_width_um: f64,
    pub load: Load,
    pub margins: Margins,
    pub lengths: Lengths,
    pub search: Search,
}

impl Design {
    pub fn load(path: &Path) -> Result<Design, DesignError> {
        let source = Source::read(path)?;
        let design: Design = source.parse()?;
        let fail = |table: &str, key: &str, message: String| source.key_error(table, key, message);
        if design.topology != "class_ab_buffer" {
            return Err(fail("", "topology", format!("unknown topology '{}'", design.topology)));
        }
        if to_grid(design.finger_width_um).filter(|w| *w >= MIN_WIDTH_NM).is_none() {
            return Err(fail("", "finger_width_um", format!("{} um is not a width of 0.42 um or more on the 5 nm grid", design.finger_width_um)));
        }
        if !(design.load.capacitance_pf > 0.0) {
            return Err(fail("load", "capacitance_pf", "must be positive".into()));
        }
        if !(design.load.resistance_kohm > 0.0) {
            return Err(fail("load", "resistance_kohm", "must be positive".into()));
        }
        let [low, high] = design.margins.phase_margin_deg;
        if !(low < high) {
            return Err(fail("margins", "phase_margin_deg", "needs a low and a higher bound".into()));
        }
        let grid = &design.lengths.grid_um;
        if grid.is_empty() || grid.iter().any(|l| to_grid(*l).filter(|nm| *nm >= MIN_LENGTH_NM).is_none()) {
            return Err(fail("lengths", "grid_um", "every length must be 0.5 um or more on the 5 nm grid".into()));
        }
        let on_grid = |values: &[f64]| values.iter().all(|l| grid.iter().any(|g| (g - l).abs() < 1e-9));
        let s = &design.search;
        for (key, values) in [("source_l_um", &s.source_l_um), ("cascode_l_um", &s.cascode_l_um), ("output_l_um", &s.output_l_um)] {
            if values.is_empty() || !on_grid(values) {
                return Err(fail("search", key, "every length must be one of lengths.grid_um".into()));
            }
        }
        let lists: [(&str, Vec<f64>); 9] = [
            ("unit_ua", s.unit_ua.clone()),
            ("tail_units", s.tail_units.iter().map(|&x| x as f64).collect()),
            ("cascode_units", s.cascode_units.iter().map(|&x| x as f64).collect()),
            ("stack_units", s.stack_units.iter().map(|&x| x as f64).collect()),
            ("cascode_gm_id", s.cascode_gm_id.clone()),
            ("output_scale", s.output_scale.clone()),
            ("floating_scale", s.floating_scale.clone()),
            ("class_ab_share", s.class_ab_share.clone()),
            ("iq_aim_ua", s.iq_aim_ua.clone()),
        ];
        for (key, values) in lists {
            if values.is_empty() || values.iter().any(|v| !(*v > 0.0)) {
                return Err(fail("search", key, "needs one or more positive values".into()));
            }
        }
        if s.tail_units.iter().any(|t| t % 4 != 0) {
            return Err(fail("search", "tail_units", "a tail is a multiple of four units, for the quarter-current injection diode".into()));
        }
        Ok(design)
    }
}

// ----------------------------------------------------------------------------
// Sizing database
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedDevice {
    pub name: String,
    pub role: String,
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    // drain, gate, source, bulk
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedPassive {
    pub name: String,
    pub role: String,
    pub model: String,
    // a capacitor's top plate first
    pub nets: [String; 2],
    pub w_um: f64,
    pub l_um: f64,
    pub value: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedResistor {
    pub name: String,
    pub role: String,
    pub model: String,
    pub nets: Vec<String>,
    pub w_um: f64,
    pub unit_l_um: f64,
    pub units: u32,
    pub value: f64,
    pub wanted: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedTile {
    pub name: String,
    pub kind: String,
    pub devices: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    pub finger_width_um: f64,
    pub device: Vec<SizedDevice>,
    pub resistor: Vec<SizedResistor>,
    pub capacitor: Vec<SizedPassive>,
    pub tile: Vec<SizedTile>,
}

// ----------------------------------------------------------------------------
// Tiles from the sizing database
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct TileDevice {
    pub name: String,
    // drain, gate, source, bulk
    pub nets: [String; 4],
    pub fingers: u32,
}

#[derive(Clone, Debug)]
pub struct ArrayTile {
    pub name: String,
    pub kind: GroupKind,
    pub polarity: Polarity,
    pub length_nm: i64,
    pub finger_width_nm: i64,
    pub devices: Vec<TileDevice>,
}

impl ArrayTile {
    pub fn members(&self) -> Vec<Member> {
        self.devices
            .iter()
            .map(|d| Member { name: d.name.clone(), fingers: d.fingers, drain: d.nets[0].clone(), source: d.nets[2].clone() })
            .collect()
    }
}

#[derive(Clone, Debug)]
pub struct Plate {
    pub name: String,
    // top plate first
    pub nets: [String; 2],
    pub width_nm: i64,
    pub length_nm: i64,
}

#[derive(Clone, Debug)]
pub struct PlateTile {
    pub name: String,
    pub plates: Vec<Plate>,
}

// One resistor of a resistor tile, as a string of units between its ends
#[derive(Clone, Debug, PartialEq)]
pub struct UnitString {
    pub name: String,
    pub ends: [String; 2],
    pub units: u32,
}

#[derive(Clone, Debug)]
pub struct ResistorTile {
    pub name: String,
    pub width_nm: i64,
    pub unit_length_nm: i64,
    pub strings: Vec<UnitString>,
}

// Bias devices of several lengths and both polarities: one loose array for
// each model and length, stacked beside a routing channel
#[derive(Clone, Debug)]
pub struct BiasTile {
    pub name: String,
    pub arrays: Vec<ArrayTile>,
    // nets that leave the tile, supplies first
    pub ports: Vec<String>,
}

#[derive(Clone, Debug)]
pub enum Tile {
    Array(ArrayTile),
    Miller(PlateTile),
    Bias(BiasTile),
    Resistors(ResistorTile),
}

impl Tile {
    pub fn name(&self) -> &str {
        match self {
            Tile::Array(tile) => &tile.name,
            Tile::Miller(tile) => &tile.name,
            Tile::Bias(tile) => &tile.name,
            Tile::Resistors(tile) => &tile.name,
        }
    }
}

pub fn load_tiles(path: &Path) -> Result<Vec<Tile>, DesignError> {
    let source = Source::read(path)?;
    let sizes: Sizes = source.parse()?;
    let finger_width_nm = to_grid(sizes.finger_width_um).filter(|w| *w >= MIN_WIDTH_NM).ok_or_else(|| {
        source.key_error("", "finger_width_um", format!("{} um is not a width of 0.42 um or more on the 5 nm grid", sizes.finger_width_um))
    })?;

    // names become file, cell and SPICE names
    for (index, device) in sizes.device.iter().enumerate() {
        let fail = |key: &str, message: String| source.entry_error("device", index, &device.name, key, message);
        if !plain_name(&device.name) {
            return Err(fail("name", "a device name is a letter followed by letters, digits and underscores".into()));
        }
        if device.nets.len() != 4 {
            return Err(fail("nets", format!("{} nets given, not drain, gate, source and bulk", device.nets.len())));
        }
        if let Some(net) = device.nets.iter().find(|n| !plain_name(n)) {
            return Err(fail("nets", format!("'{net}' is not a net name: a letter followed by letters, digits and underscores")));
        }
    }

    let mut tiles = Vec::new();
    let mut owner: Vec<(&str, &str)> = Vec::new();
    for (index, tile) in sizes.tile.iter().enumerate() {
        let tile_error = |key: &str, message: String| source.entry_error("tile", index, &tile.name, key, message);
        if !plain_name(&tile.name) {
            return Err(tile_error("name", "a tile name is a letter followed by letters, digits and underscores".into()));
        }
        if tile.kind == "miller" {
            tiles.push(Tile::Miller(plate_tile(&source, &sizes, index)?));
            continue;
        }
        if tile.kind == "resistors" {
            tiles.push(Tile::Resistors(resistor_tile(&source, &sizes, index)?));
            continue;
        }
        let mut members = Vec::new();
        for name in &tile.devices {
            let (d, device) = sizes
                .device
                .iter()
                .enumerate()
                .find(|(_, d)| &d.name == name)
                .ok_or_else(|| tile_error("devices", format!("no device '{name}'")))?;
            if let Some((_, other)) = owner.iter().find(|(n, _)| n == name) {
                return Err(tile_error("devices", format!("device '{name}' is already in tile '{other}'")));
            }
            owner.push((name, &tile.name));
            members.push((d, device));
        }
        if tile.kind == "bias" {
            tiles.push(Tile::Bias(bias_tile(&source, &sizes, index, &members, finger_width_nm)?));
            continue;
        }
        let kind = match tile.kind.as_str() {
            "pair" => GroupKind::Pair,
            "ratio" => GroupKind::Ratio,
            "loose" => GroupKind::Loose,
            other => return Err(tile_error("kind", format!("unknown kind '{other}'"))),
        };
        tiles.push(Tile::Array(mos_tile(&source, &sizes, index, kind, &members, finger_width_nm)?));
    }
    if tiles.is_empty() {
        return Err(source.error(None, "key 'tile'", "no tile is given"));
    }
    Ok(tiles)
}

// One MOS array: one model, one length, every bulk on the tile's own rail
fn mos_tile(source: &Source, sizes: &Sizes, index: usize, kind: GroupKind, members: &[(usize, &SizedDevice)], finger_width_nm: i64) -> Result<ArrayTile, DesignError> {
    let tile = &sizes.tile[index];
    let tile_error = |key: &str, message: String| source.entry_error("tile", index, &tile.name, key, message);
    let device_error = |d: usize, key: &str, message: String| source.entry_error("device", d, &sizes.device[d].name, key, message);
    let least = if kind == GroupKind::Loose { 1 } else { 2 };
    if members.len() < least || members.len() > placement::MOST_DEVICES || (kind == GroupKind::Pair && members.len() != 2) {
        let wanted = match kind {
            GroupKind::Pair => "two devices".to_string(),
            _ => format!("{least} to {} devices", placement::MOST_DEVICES),
        };
        return Err(tile_error("devices", format!("a {} tile holds {wanted}, not {}", tile.kind, members.len())));
    }

    let (first_index, first) = members[0];
    let polarity = Polarity::from_short_name(&first.model)
        .ok_or_else(|| device_error(first_index, "model", format!("unknown device '{}'", first.model)))?;
    let length_nm = to_grid(first.l_um)
        .filter(|l| *l >= MIN_LENGTH_NM)
        .ok_or_else(|| device_error(first_index, "l_um", format!("{} um is not a length of 0.5 um or more on the 5 nm grid", first.l_um)))?;
    let mut devices = Vec::new();
    for (d, device) in members {
        if device.model != first.model || device.l_um != first.l_um {
            return Err(device_error(*d, "l_um", "devices of one tile differ in model or length".into()));
        }
        let drawn = device.fingers as f64 * sizes.finger_width_um;
        if device.fingers == 0 || (drawn - device.w_um).abs() > 1e-6 {
            return Err(device_error(*d, "w_um", format!("{} um is not {} fingers of {} um", device.w_um, device.fingers, sizes.finger_width_um)));
        }
        if device.nets[3] != polarity.rail() {
            return Err(device_error(*d, "nets", format!("bulk on '{}': the tile ties every bulk to {}", device.nets[3], polarity.rail())));
        }
        let nets = [device.nets[0].clone(), device.nets[1].clone(), device.nets[2].clone(), device.nets[3].clone()];
        devices.push(TileDevice { name: device.name.clone(), nets, fingers: device.fingers });
    }

    match kind {
        GroupKind::Pair => {
            let (last_index, last) = members[1];
            if first.fingers != last.fingers {
                return Err(device_error(last_index, "fingers", format!("pair sides of {} and {} fingers", first.fingers, last.fingers)));
            }
            placement::check_fingers(first.fingers).map_err(|m| device_error(first_index, "fingers", m))?;
        }
        GroupKind::Ratio => {
            let odd: Vec<&(usize, &SizedDevice)> = members.iter().filter(|(_, d)| d.fingers % 2 == 1).collect();
            if odd.len() > 1 {
                let names: Vec<&str> = odd.iter().map(|(_, d)| d.name.as_str()).collect();
                let message = format!("devices {} have odd finger counts: a ratio tile centres at most one odd count (design review DR-8)", names.join(", "));
                return Err(device_error(odd[1].0, "fingers", message));
            }
        }
        GroupKind::Loose => {}
    }
    Ok(ArrayTile { name: tile.name.clone(), kind, polarity, length_nm, finger_width_nm, devices })
}

// NMOS arrays go below PMOS arrays so the n-wells meet, each polarity from
// the longest gate down. A net leaves the tile when anything outside it,
// device or passive, uses it too.
fn bias_tile(source: &Source, sizes: &Sizes, index: usize, members: &[(usize, &SizedDevice)], finger_width_nm: i64) -> Result<BiasTile, DesignError> {
    let tile = &sizes.tile[index];
    let mut groups: Vec<(Polarity, i64, Vec<(usize, &SizedDevice)>)> = Vec::new();
    for (d, device) in members {
        let polarity = Polarity::from_short_name(&device.model)
            .ok_or_else(|| source.entry_error("device", *d, &device.name, "model", format!("unknown device '{}'", device.model)))?;
        let length = to_grid(device.l_um).unwrap_or(0);
        match groups.iter_mut().find(|(p, l, _)| *p == polarity && *l == length) {
            Some((_, _, list)) => list.push((*d, *device)),
            None => groups.push((polarity, length, vec![(*d, *device)])),
        }
    }
    groups.sort_by_key(|(polarity, length, _)| (*polarity == Polarity::P, -length));

    let mut arrays = Vec::new();
    for (polarity, length, list) in &groups {
        let letter = if *polarity == Polarity::N { "n" } else { "p" };
        let mut part = mos_tile(source, sizes, index, GroupKind::Loose, list, finger_width_nm)?;
        let microns = format!("{}", *length as f64 / 1000.0).replace('.', "p");
        part.name = format!("{}_{letter}{microns}", tile.name);
        arrays.push(part);
    }

    let inside: Vec<&str> = tile.devices.iter().map(|n| n.as_str()).collect();
    let mut outside: Vec<&str> = Vec::new();
    for device in sizes.device.iter().filter(|d| !inside.contains(&d.name.as_str())) {
        outside.extend(device.nets.iter().map(|n| n.as_str()));
    }
    let passive_nets = sizes.resistor.iter().flat_map(|r| &r.nets).chain(sizes.capacitor.iter().flat_map(|c| &c.nets));
    outside.extend(passive_nets.map(|n| n.as_str()));
    let mut ports: Vec<String> = Vec::new();
    for net in ["VDD", "VSS"].into_iter().chain(members.iter().flat_map(|(_, d)| d.nets.iter().map(|n| n.as_str()))) {
        if outside.contains(&net) && !ports.iter().any(|p| p == net) {
            ports.push(net.to_string());
        }
    }
    Ok(BiasTile { name: tile.name.clone(), arrays, ports })
}

// The two Miller plates share their bottom net (the output) and each has its
// own top net, which the tile's drawing relies on.
fn plate_tile(source: &Source, sizes: &Sizes, index: usize) -> Result<PlateTile, DesignError> {
    let tile = &sizes.tile[index];
    let tile_error = |key: &str, message: String| source.entry_error("tile", index, &tile.name, key, message);
    if tile.devices.len() != 2 {
        return Err(tile_error("devices", format!("a Miller tile holds two capacitors, not {}", tile.devices.len())));
    }

    let mut plates: Vec<Plate> = Vec::new();
    for name in &tile.devices {
        let (c, capacitor) = sizes
            .capacitor
            .iter()
            .enumerate()
            .find(|(_, c)| &c.name == name)
            .ok_or_else(|| tile_error("devices", format!("no capacitor '{name}'")))?;
        let fail = |key: &str, message: String| source.entry_error("capacitor", c, &capacitor.name, key, message);
        if !plain_name(&capacitor.name) {
            return Err(fail("name", "a capacitor name is a letter followed by letters, digits and underscores".into()));
        }
        if capacitor.model != CAPACITOR_SHORT_NAME {
            return Err(fail("model", format!("unknown capacitor '{}'", capacitor.model)));
        }
        let side = |key: &str, value: f64| {
            to_grid(value)
                .filter(|nm| *nm >= rule::CAPM_WIDTH)
                .ok_or_else(|| fail(key, format!("{value} um is not a plate side of 1 um or more on the 5 nm grid")))
        };
        let width_nm = side("w_um", capacitor.w_um)?;
        let length_nm = side("l_um", capacitor.l_um)?;
        let [top, bottom] = &capacitor.nets;
        if !plain_name(top) || !plain_name(bottom) || top == bottom {
            return Err(fail("nets", format!("{:?} are not two distinct plain net names", capacitor.nets)));
        }
        plates.push(Plate { name: capacitor.name.clone(), nets: capacitor.nets.clone(), width_nm, length_nm });
    }

    let (first, second) = (&plates[0].nets, &plates[1].nets);
    if first[1] != second[1] {
        return Err(tile_error("devices", format!("the bottom plates are on {} and {}, not one net", first[1], second[1])));
    }
    if first[0] == second[0] {
        return Err(tile_error("devices", format!("the top plates share a net ({} and {})", first[0], second[0])));
    }
    Ok(PlateTile { name: tile.name.clone(), plates })
}

fn resistor_tile(source: &Source, sizes: &Sizes, index: usize) -> Result<ResistorTile, DesignError> {
    let tile = &sizes.tile[index];
    let tile_error = |key: &str, message: String| source.entry_error("tile", index, &tile.name, key, message);
    if tile.devices.is_empty() {
        return Err(tile_error("devices", "a resistor tile holds one or more resistors".into()));
    }
    let mut strings = Vec::new();
    let mut unit: Option<(i64, i64, &str)> = None;
    for name in &tile.devices {
        let (r, resistor) = sizes
            .resistor
            .iter()
            .enumerate()
            .find(|(_, r)| &r.name == name)
            .ok_or_else(|| tile_error("devices", format!("no resistor '{name}'")))?;
        let fail = |key: &str, message: String| source.entry_error("resistor", r, name, key, message);
        if !plain_name(name) {
            return Err(fail("name", "a resistor name is a letter followed by letters, digits and underscores".into()));
        }
        if resistor.model != "res_xhigh_po" {
            return Err(fail("model", format!("'{}' is not res_xhigh_po", resistor.model)));
        }
        let ends: [String; 2] = resistor
            .nets
            .clone()
            .try_into()
            .map_err(|_| fail("nets", "a resistor has two nets".into()))?;
        if ends.iter().any(|n| !plain_name(n)) || ends[0] == ends[1] {
            return Err(fail("nets", format!("{ends:?} are not two different net names")));
        }
        let width = to_grid(resistor.w_um)
            .filter(|_| passives::is_fixed_width(resistor.w_um))
            .ok_or_else(|| fail("w_um", format!("{} um is not one of the kit's res_xhigh_po widths", resistor.w_um)))?;
        let length = to_grid(resistor.unit_l_um)
            .filter(|l| *l > 0)
            .ok_or_else(|| fail("unit_l_um", format!("{} um is not a positive length on the 5 nm grid", resistor.unit_l_um)))?;
        if resistor.units == 0 {
            return Err(fail("units", "a resistor has one or more units".into()));
        }
        match unit {
            None => unit = Some((width, length, name)),
            Some((w, l, first)) if (w, l) != (width, length) => {
                return Err(fail("unit_l_um", format!("its unit differs from that of '{first}'; a tile's resistors share one unit")));
            }
            _ => {}
        }
        strings.push(UnitString { name: name.clone(), ends, units: resistor.units });
    }
    let (width_nm, unit_length_nm, _) = unit.unwrap();
    Ok(ResistorTile { name: tile.name.clone(), width_nm, unit_length_nm, strings })
}
