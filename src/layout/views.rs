// ----------------------------------------------------------------------------
// views.rs         GDS, LEF and schematic netlist writers
// ----------------------------------------------------------------------------

use std::fmt::Write;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

use crate::kit::passives::CAPACITOR_MODEL;
use crate::kit::Layer;
use crate::layout::array::Device;
use crate::layout::geometry::{subtract, Cell, Rect};
use crate::sizing::design::Plate;

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

// A fixed time stamp keeps the stream the same bytes on every run.
fn stamp() -> GdsDateTimes {
    let time = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: time, accessed: time }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let xy = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]
        .iter()
        .map(|(x, y)| GdsPoint::new(*x as i32, *y as i32))
        .collect();
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy,
        ..Default::default()
    })
}

pub fn gds_library(cell: &Cell) -> GdsLibrary {
    let mut top = GdsStruct::new(&cell.name);
    top.dates = stamp();

    let mut shapes: Vec<_> = cell.shapes.iter().collect();
    shapes.sort_by_key(|s| (s.layer, s.rect.y0, s.rect.x0, s.rect.y1, s.rect.x1));
    shapes.dedup_by(|a, b| a.layer == b.layer && a.rect == b.rect);
    for shape in shapes {
        top.elems.push(boundary(shape.layer.gds(), &shape.rect));
    }

    for pin in &cell.pins {
        let purpose = pin.layer.pin().expect("pin on a routing layer");
        let label = pin.layer.label().expect("label on a routing layer");
        top.elems.push(boundary(purpose, &pin.rect));
        let (x, y) = pin.rect.centre();
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: label.0,
            texttype: label.1,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }

    let mut library = GdsLibrary::new(&cell.name);
    library.dates = stamp();
    library.structs.push(top);
    library
}

pub fn gds_bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    gds_library(cell).write(&mut bytes).map_err(|e| format!("{}: GDS: {e:?}", cell.name))?;
    Ok(bytes)
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

pub fn lef_library(cell: &Cell, supplies: &[&str]) -> LefLibrary {
    let mut m = LefMacro::new(&cell.name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(um(0), um(0))),
        orient: Default::default(),
    });
    m.origin = Some(LefPoint::new(um(cell.boundary.x0), um(cell.boundary.y0)));
    m.size = Some((um(cell.boundary.width()), um(cell.boundary.height())));

    for pin in &cell.pins {
        let layer = pin.layer.lef_name().expect("pin on a routing layer");
        let use_ = match pin.net.as_str() {
            "VDD" if supplies.contains(&"VDD") => Some(LefPinUse::Power),
            "VSS" if supplies.contains(&"VSS") => Some(LefPinUse::Ground),
            _ => Some(LefPinUse::Signal),
        };
        m.pins.push(LefPin {
            name: pin.net.clone(),
            direction: Some(LefPinDirection::Inout),
            use_,
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries {
                    layer_name: layer.into(),
                    geometries: vec![lef_rect(&pin.rect)],
                    ..Default::default()
                }],
            }],
            ..Default::default()
        });
    }

    // li1 and met1 blocked whole where drawn, upper metals as drawn less the pins
    let whole = cell.boundary;
    for layer in [Layer::Li1, Layer::Met1] {
        if cell.shapes.iter().any(|s| s.layer == layer) {
            m.obs.push(LefLayerGeometries {
                layer_name: layer.lef_name().unwrap().into(),
                geometries: vec![lef_rect(&whole)],
                ..Default::default()
            });
        }
    }
    // routing layers as drawn, less the pins
    for layer in [Layer::Met2, Layer::Met3, Layer::Met4] {
        let mut drawn: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
        for pin in cell.pins.iter().filter(|p| p.layer == layer) {
            drawn = drawn.iter().flat_map(|r| subtract(r, &pin.rect)).collect();
        }
        drawn.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
        drawn.dedup();
        if !drawn.is_empty() {
            m.obs.push(LefLayerGeometries {
                layer_name: layer.lef_name().unwrap().into(),
                geometries: drawn.iter().map(lef_rect).collect(),
                ..Default::default()
            });
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(m);
    library
}

// lef21 writes "MACRO name ;", which LEF does not allow and lef21's own reader
// refuses, so the semicolon is taken off that line.
pub fn lef_text(cell: &Cell, supplies: &[&str]) -> Result<String, String> {
    let text = lef_library(cell, supplies).to_string().map_err(|e| format!("{}: LEF: {e:?}", cell.name))?;
    let written = format!("MACRO {} ; ", cell.name);
    if !text.contains(&written) {
        return Err(format!("{}: LEF: no macro line in the writer's output", cell.name));
    }
    Ok(text.replacen(&written, &format!("MACRO {}", cell.name), 1))
}

// ----------------------------------------------------------------------------
// Schematic netlist
// ----------------------------------------------------------------------------

fn um_text(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn spice_subckt(name: &str, ports: &[String], devices: &[Device]) -> String {
    let mut text = String::new();
    writeln!(text, "* {name}: written by kudzu-sizer from the sizing database").unwrap();
    writeln!(text, ".subckt {name} {}", ports.join(" ")).unwrap();
    for d in devices {
        writeln!(
            text,
            "X{} {} {} {} {} {} W={} L={} m={}",
            d.name,
            d.drain,
            d.gate,
            d.source,
            d.bulk,
            d.model,
            um_text(d.finger_width_nm),
            um_text(d.length_nm),
            d.fingers
        )
        .unwrap();
    }
    writeln!(text, ".ends {name}").unwrap();
    text
}

pub fn spice_plates(name: &str, ports: &[String], plates: &[Plate]) -> String {
    let mut text = String::new();
    writeln!(text, "* {name}: written by kudzu-sizer from the sizing database").unwrap();
    writeln!(text, ".subckt {name} {}", ports.join(" ")).unwrap();
    for p in plates {
        writeln!(text, "X{} {} {} {CAPACITOR_MODEL} W={} L={}", p.name, p.nets[0], p.nets[1], um_text(p.width_nm), um_text(p.length_nm)).unwrap();
    }
    writeln!(text, ".ends {name}").unwrap();
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nm(value: &LefDecimal) -> i64 {
        (value.to_string().parse::<f64>().unwrap() * 1000.0).round() as i64
    }

    fn obs(cell: &Cell) -> Vec<(String, Vec<Rect>)> {
        let mut found = Vec::new();
        for layer in &lef_library(cell, &[]).macros[0].obs {
            let mut rects = Vec::new();
            for geometry in &layer.geometries {
                match geometry {
                    LefGeometry::Shape(LefShape::Rect(a, b)) => rects.push(Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y))),
                    other => panic!("unexpected obstruction {other:?}"),
                }
            }
            found.push((layer.layer_name.clone(), rects));
        }
        found
    }

    #[test]
    fn obstructions_hold_met2_and_met3_less_the_pins() {
        let mut cell = Cell::new("case");
        cell.boundary = Rect::new(0, 0, 4000, 3000);
        cell.add(Layer::Met2, Rect::new(0, 1000, 3000, 1400));
        cell.add(Layer::Met3, Rect::new(400, 200, 800, 2800));
        cell.add(Layer::Li1, Rect::new(1000, 200, 1400, 800));
        cell.pin("A", Layer::Met2, Rect::new(0, 1000, 400, 1400));
        let found = obs(&cell);
        let layers: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(layers, vec!["li1", "met2", "met3"]);
        assert_eq!(found[0].1, vec![cell.boundary]);
        assert_eq!(found[1].1, vec![Rect::new(400, 1000, 3000, 1400)]);
        assert_eq!(found[2].1, vec![Rect::new(400, 200, 800, 2800)]);
    }

    #[test]
    fn a_met2_pin_leaves_met3_whole() {
        let mut cell = Cell::new("case");
        cell.boundary = Rect::new(0, 0, 4000, 3000);
        cell.add(Layer::Met2, Rect::new(0, 1000, 400, 1400));
        cell.add(Layer::Met3, Rect::new(0, 1000, 800, 1600));
        cell.pin("A", Layer::Met2, Rect::new(0, 1000, 400, 1400));
        let found = obs(&cell);
        let layers: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(layers, vec!["met3"], "the met2 is all pin");
        assert_eq!(found[0].1, vec![Rect::new(0, 1000, 800, 1600)]);
    }
}
