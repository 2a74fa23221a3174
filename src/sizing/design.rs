// ----------------------------------------------------------------------------
// design.rs        design file and sizing database readers
// ----------------------------------------------------------------------------

use serde::Deserialize;
use std::path::Path;

use crate::kit::Polarity;
use crate::kit::devices::{MIN_LENGTH_NM, MIN_WIDTH_NM};
use crate::kit::passives;
use crate::layout::placement::{self, GroupKind};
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
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedPassive {
    pub name: String,
    pub role: String,
    pub model: String,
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
pub struct Tile {
    pub name: String,
    pub kind: GroupKind,
    pub polarity: Polarity,
    pub length_nm: i64,
    pub finger_width_nm: i64,
    // fingers of each matched device, in device order
    pub fingers: Vec<u32>,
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

#[derive(Clone, Debug)]
pub struct Layouts {
    pub arrays: Vec<Tile>,
    pub resistors: Vec<ResistorTile>,
}

pub fn load_tiles(path: &Path) -> Result<Vec<Tile>, DesignError> {
    Ok(load_layouts(path)?.arrays)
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

pub fn load_layouts(path: &Path) -> Result<Layouts, DesignError> {
    let source = Source::read(path)?;
    let sizes: Sizes = source.parse()?;
    let finger_width_nm = to_grid(sizes.finger_width_um).filter(|w| *w >= MIN_WIDTH_NM).ok_or_else(|| {
        source.key_error("", "finger_width_um", format!("{} um is not a width of 0.42 um or more on the 5 nm grid", sizes.finger_width_um))
    })?;

    // names become file, cell and SPICE names
    for (index, device) in sizes.device.iter().enumerate() {
        if !plain_name(&device.name) {
            return Err(source.entry_error("device", index, &device.name, "name", "a device name is a letter followed by letters, digits and underscores"));
        }
    }

    let mut tiles = Vec::new();
    let mut resistors = Vec::new();
    for (index, tile) in sizes.tile.iter().enumerate() {
        let tile_error = |key: &str, message: String| source.entry_error("tile", index, &tile.name, key, message);
        if !plain_name(&tile.name) {
            return Err(tile_error("name", "a tile name is a letter followed by letters, digits and underscores".into()));
        }
        if tile.kind == "resistors" {
            resistors.push(resistor_tile(&source, &sizes, index)?);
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
            members.push((d, device));
        }
        if members.len() != 2 {
            return Err(tile_error("devices", format!("a tile holds two devices, not {}", members.len())));
        }
        let device_error = |d: usize, key: &str, message: String| source.entry_error("device", d, &sizes.device[d].name, key, message);
        let (first_index, first) = members[0];
        let polarity = Polarity::from_short_name(&first.model)
            .ok_or_else(|| device_error(first_index, "model", format!("unknown device '{}'", first.model)))?;
        let length_nm = to_grid(first.l_um)
            .filter(|l| *l >= MIN_LENGTH_NM)
            .ok_or_else(|| device_error(first_index, "l_um", format!("{} um is not a length of 0.5 um or more on the 5 nm grid", first.l_um)))?;
        for (d, device) in &members {
            if device.model != first.model || device.l_um != first.l_um {
                return Err(device_error(*d, "l_um", "matched devices differ in model or length".into()));
            }
            let drawn = device.fingers as f64 * sizes.finger_width_um;
            if (drawn - device.w_um).abs() > 1e-6 {
                return Err(device_error(*d, "w_um", format!("{} um is not {} fingers of {} um", device.w_um, device.fingers, sizes.finger_width_um)));
            }
        }
        let fingers: Vec<u32> = members.iter().map(|(_, d)| d.fingers).collect();
        let kind = match tile.kind.as_str() {
            "pair" => GroupKind::Pair,
            "mirror" => {
                if fingers[1] % fingers[0] != 0 {
                    return Err(tile_error("devices", format!("fingers {fingers:?} are not a 1:k mirror")));
                }
                GroupKind::Mirror { ratio: fingers[1] / fingers[0] }
            }
            other => return Err(tile_error("kind", format!("unknown kind '{other}'"))),
        };
        let (last_index, _) = members[1];
        if kind == GroupKind::Pair && fingers[0] != fingers[1] {
            return Err(device_error(last_index, "fingers", format!("pair sides of {} and {} fingers", fingers[0], fingers[1])));
        }
        placement::check_fingers(kind, fingers[0]).map_err(|m| device_error(first_index, "fingers", m))?;
        tiles.push(Tile { name: tile.name.clone(), kind, polarity, length_nm, finger_width_nm, fingers });
    }
    if tiles.is_empty() && resistors.is_empty() {
        return Err(source.error(None, "key 'tile'", "no tile is given"));
    }
    Ok(Layouts { arrays: tiles, resistors })
}
