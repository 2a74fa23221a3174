// ----------------------------------------------------------------------------
// union.rs         the tiles' devices against the block netlist
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::kit::passives::{self, RESISTOR_MODEL};
use crate::layout::netlist::{Instance, Subckt};

// parameters that size a device; the rest (mult, junctions) the tiles leave out
const SIZES: [&str; 3] = ["w", "l", "m"];

// one part in a million of the value, for numbers printed to 0.01 um
const TOLERANCE: f64 = 1e-6;

// A block resistor written as one body of its string's value has its length
// printed to 0.1 nm, so the two values agree to about this.
const STRING_TOLERANCE: f64 = 1e-5;

fn size(instance: &Instance, key: &str) -> Option<f64> {
    match (key, instance.param(key)) {
        ("m", None) => Some(1.0),
        (_, value) => value,
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= TOLERANCE * a.abs().max(b.abs())
}

// A tile draws a resistor R as units R_1 to R_n in series. Each string is
// folded back into one instance named R with the string's ends, the unit's
// width and the string's value at the typical sheet; a string that does not
// run unbroken from R_1 to R_n is a fault.
fn fold_strings(tile: &Subckt, faults: &mut Vec<String>) -> Subckt {
    let mut kept = Vec::new();
    let mut strings: BTreeMap<String, Vec<(u32, &Instance)>> = BTreeMap::new();
    for instance in &tile.instances {
        let unit = instance.model == RESISTOR_MODEL && instance.nets.len() == 3;
        match instance.name.rsplit_once('_').and_then(|(stem, k)| k.parse::<u32>().ok().map(|k| (stem, k))) {
            Some((stem, k)) if unit => strings.entry(stem.to_string()).or_default().push((k, instance)),
            _ => kept.push(instance.clone()),
        }
    }
    for (stem, mut units) in strings {
        units.sort_by_key(|(k, _)| *k);
        let numbered = units.iter().enumerate().all(|(i, (k, _))| *k as usize == i + 1);
        let chained = units.windows(2).all(|pair| pair[0].1.nets[1] == pair[1].1.nets[0] && pair[0].1.nets[2] == pair[1].1.nets[2]);
        let first = units[0].1;
        let same = units.iter().all(|(_, u)| u.param("w") == first.param("w") && u.param("l") == first.param("l"));
        if !(numbered && chained && same) {
            faults.push(format!("{}: the units of {stem} are not one unbroken string of equal units", tile.name));
            continue;
        }
        let last = units[units.len() - 1].1;
        let (Some(w), Some(l)) = (first.param("w"), first.param("l")) else {
            faults.push(format!("{}: the units of {stem} carry no W or L", tile.name));
            continue;
        };
        let mut params = BTreeMap::new();
        params.insert("w".to_string(), w);
        params.insert("ohms".to_string(), units.len() as f64 * passives::resistance(passives::SHEET, w, l));
        kept.push(Instance {
            name: stem,
            nets: vec![first.nets[0].clone(), last.nets[1].clone(), first.nets[2].clone()],
            model: first.model.clone(),
            params,
            line: first.line,
        });
    }
    Subckt { name: tile.name.clone(), ports: tile.ports.clone(), instances: kept, parasitics: tile.parasitics.clone() }
}

// Every difference between the block and the union of its tiles; empty when
// each device of the block sits in exactly one tile with its model, nets and size.
pub fn compare(block: &Subckt, tiles: &[Subckt]) -> Vec<String> {
    let mut faults = Vec::new();
    let folded: Vec<Subckt> = tiles.iter().map(|t| fold_strings(t, &mut faults)).collect();
    let tiles = &folded[..];
    if block.instances.is_empty() {
        faults.push(format!("{}: the block has no device", block.name));
    }
    if tiles.is_empty() {
        faults.push(format!("{}: no tile to compare", block.name));
    }

    let mut placed: BTreeMap<&str, Vec<(&str, &Instance)>> = BTreeMap::new();
    for tile in tiles {
        for instance in &tile.instances {
            placed.entry(instance.name.as_str()).or_default().push((tile.name.as_str(), instance));
        }
    }

    for device in &block.instances {
        let Some(found) = placed.remove(device.name.as_str()) else {
            faults.push(format!("{}: device {} is in no tile", block.name, device.name));
            continue;
        };
        if found.len() > 1 {
            let names: Vec<&str> = found.iter().map(|(tile, _)| *tile).collect();
            faults.push(format!("{}: device {} is in {} tiles ({})", block.name, device.name, found.len(), names.join(", ")));
            continue;
        }
        let (tile, drawn) = found[0];
        if drawn.model != device.model {
            faults.push(format!("{tile}: device {} is {} in the tile and {} in the block", device.name, drawn.model, device.model));
        }
        if drawn.nets != device.nets {
            faults.push(format!("{tile}: device {} has nets {} in the tile and {} in the block", device.name, drawn.nets.join(" "), device.nets.join(" ")));
        }
        if drawn.param("ohms").is_some() {
            let value = device.param("w").zip(device.param("l")).map(|(w, l)| passives::resistance(passives::SHEET, w, l));
            let (a, b) = (drawn.param("ohms").unwrap(), value.unwrap_or(f64::NAN));
            if !((a - b).abs() <= STRING_TOLERANCE * a.abs().max(b.abs())) {
                faults.push(format!("{tile}: resistor {} is {a:.1} ohm as drawn and {b:.1} ohm in the block", device.name));
            }
            if drawn.param("w") != device.param("w") {
                faults.push(format!("{tile}: resistor {} has units {:?} um wide and a body {:?} um wide in the block", device.name, drawn.param("w"), device.param("w")));
            }
            continue;
        }
        for key in SIZES {
            match (size(drawn, key), size(device, key)) {
                (Some(a), Some(b)) if same(a, b) => {}
                (a, b) => faults.push(format!(
                    "{tile}: device {} has {key} = {} in the tile and {} in the block",
                    device.name,
                    a.map_or("nothing".into(), |v| format!("{v}")),
                    b.map_or("nothing".into(), |v| format!("{v}"))
                )),
            }
        }
    }

    for (name, found) in placed {
        for (tile, _) in found {
            faults.push(format!("{tile}: device {name} is not in the block {}", block.name));
        }
    }
    faults
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::netlist::parse;

    const BLOCK: &str = ".subckt blk A B VDD VSS
Xm1 A B VSS VSS nfet W=6 L=2 m=4 mult=4 ad=1.2
Xm2 B B VDD VDD pfet W=6 L=1 m=2
Xr1 A B VSS res W=0.69 L=10
.ends blk
";

    fn one(text: &str) -> Subckt {
        parse(text, "case").unwrap().remove(0)
    }

    fn tiles(text: &str) -> Vec<Subckt> {
        parse(text, "case").unwrap()
    }

    #[test]
    fn union_equal_to_the_block_passes() {
        let split = ".subckt n A B VSS\nXm1 A B VSS VSS nfet W=6 L=2 m=4\n.ends\n.subckt p B VDD\nXm2 B B VDD VDD pfet W=6 L=1 m=2\n.ends\n.subckt r A B VSS\nXr1 A B VSS res W=0.69 L=10\n.ends\n";
        assert_eq!(compare(&one(BLOCK), &tiles(split)), Vec::<String>::new());
    }

    #[test]
    fn missing_doubled_and_resized_devices_fail() {
        let missing = ".subckt n A B VSS\nXm1 A B VSS VSS nfet W=6 L=2 m=4\n.ends\n.subckt r A B VSS\nXr1 A B VSS res W=0.69 L=10\n.ends\n";
        let faults = compare(&one(BLOCK), &tiles(missing));
        assert!(faults.len() == 1 && faults[0].contains("m2 is in no tile"), "{faults:?}");

        let doubled = ".subckt n A B VSS\nXm1 A B VSS VSS nfet W=6 L=2 m=4\nXm2 B B VDD VDD pfet W=6 L=1 m=2\n.ends\n.subckt p B VDD\nXm2 B B VDD VDD pfet W=6 L=1 m=2\n.ends\n.subckt r A B VSS\nXr1 A B VSS res W=0.69 L=10\n.ends\n";
        let faults = compare(&one(BLOCK), &tiles(doubled));
        assert!(faults.len() == 1 && faults[0].contains("m2 is in 2 tiles (n, p)"), "{faults:?}");

        for (line, key) in [
            ("Xm2 B B VDD VDD pfet W=6 L=1 m=3", "m = 3"),
            ("Xm2 B B VDD VDD pfet W=6 L=1.001 m=2", "l = 1.001"),
            ("Xm2 B B VDD VDD pfet W=6.5 L=1 m=2", "w = 6.5"),
            ("Xm2 B B VDD VDD pfet W=6 L=1", "m = 1"),
        ] {
            let text = format!(".subckt n A B VSS\nXm1 A B VSS VSS nfet W=6 L=2 m=4\n.ends\n.subckt p B VDD\n{line}\n.ends\n.subckt r A B VSS\nXr1 A B VSS res W=0.69 L=10\n.ends\n");
            let faults = compare(&one(BLOCK), &tiles(&text));
            assert!(faults.len() == 1 && faults[0].contains(key), "{line}: {faults:?}");
        }
    }

    #[test]
    fn nets_models_and_strangers_fail() {
        let text = ".subckt n A B VSS\nXm1 B A VSS VSS nfet W=6 L=2 m=4\nXm9 A A VSS VSS nfet W=6 L=2\n.ends\n.subckt p B VDD\nXm2 B B VDD VDD nfet W=6 L=1 m=2\n.ends\n.subckt r A B VSS\nXr1 A B VSS res W=0.69 L=10\n.ends\n";
        let faults = compare(&one(BLOCK), &tiles(text));
        assert_eq!(faults.len(), 3, "{faults:?}");
        assert!(faults.iter().any(|f| f.contains("m1 has nets B A VSS VSS in the tile")));
        assert!(faults.iter().any(|f| f.contains("m2 is nfet in the tile and pfet")));
        assert!(faults.iter().any(|f| f.contains("m9 is not in the block")));
    }

    #[test]
    fn sizes_just_inside_and_past_the_tolerance() {
        let block = one(".subckt b A\nXr1 A A VSS res W=1 L=100\n.ends\n");
        let inside = tiles(".subckt r A\nXr1 A A VSS res W=1 L=100.00009\n.ends\n");
        let past = tiles(".subckt r A\nXr1 A A VSS res W=1 L=100.0002\n.ends\n");
        assert!(compare(&block, &inside).is_empty());
        assert_eq!(compare(&block, &past).len(), 1);
    }

    // rb as three units of 10 um against one body of the string's value
    fn string_block(units: u32) -> Subckt {
        let value = units as f64 * passives::resistance(passives::SHEET, 0.69, 10.0);
        let body = (value - 2.0 * passives::head(0.69)) * passives::effective_width(0.69) / passives::SHEET + passives::LENGTH_LOSS;
        one(&format!(".subckt b A B VSS\nXrb A B VSS {RESISTOR_MODEL} W=0.69 L={body:.4}\n.ends\n"))
    }

    fn string_tile(lines: &[&str]) -> Vec<Subckt> {
        let body: Vec<String> = lines.iter().map(|l| format!("{l} {RESISTOR_MODEL} W=0.69 L=10")).collect();
        tiles(&format!(".subckt r A B VSS\n{}\n.ends\n", body.join("\n")))
    }

    #[test]
    fn resistor_strings_fold_into_their_resistor() {
        let three = ["Xrb_1 A rb_1 VSS", "Xrb_2 rb_1 rb_2 VSS", "Xrb_3 rb_2 B VSS"];
        assert_eq!(compare(&string_block(3), &string_tile(&three)), Vec::<String>::new());

        let short = compare(&string_block(3), &string_tile(&three[..2]));
        assert!(short.len() == 2 && short.iter().any(|f| f.contains("ohm as drawn")), "{short:?}");
        let long = compare(&string_block(2), &string_tile(&three));
        assert!(long.iter().any(|f| f.contains("ohm as drawn")), "{long:?}");

        let broken = compare(&string_block(3), &string_tile(&["Xrb_1 A rb_1 VSS", "Xrb_2 rb_9 rb_2 VSS", "Xrb_3 rb_2 B VSS"]));
        assert!(broken.iter().any(|f| f.contains("not one unbroken string")), "{broken:?}");

        let wide = tiles(&format!(".subckt r A B VSS\nXrb_1 A rb_1 VSS {RESISTOR_MODEL} W=1.41 L=10\nXrb_2 rb_1 rb_2 VSS {RESISTOR_MODEL} W=0.69 L=10\nXrb_3 rb_2 B VSS {RESISTOR_MODEL} W=0.69 L=10\n.ends\n"));
        let faults = compare(&string_block(3), &wide);
        assert!(faults.iter().any(|f| f.contains("not one unbroken string of equal units")), "{faults:?}");
    }

    #[test]
    fn nothing_to_compare_fails() {
        assert!(!compare(&one(BLOCK), &[]).is_empty());
        let empty = one(".subckt blk A\n.ends\n");
        assert!(!compare(&empty, &tiles(".subckt n A\n.ends\n")).is_empty());
    }
}
