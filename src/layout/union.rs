// ----------------------------------------------------------------------------
// union.rs         the tiles' devices against the block netlist
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::layout::netlist::{Instance, Subckt};

// parameters that size a device; the rest (mult, junctions) the tiles leave out
const SIZES: [&str; 3] = ["w", "l", "m"];

// one part in a million of the value, for numbers printed to 0.01 um
const TOLERANCE: f64 = 1e-6;

fn size(instance: &Instance, key: &str) -> Option<f64> {
    match (key, instance.param(key)) {
        ("m", None) => Some(1.0),
        (_, value) => value,
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= TOLERANCE * a.abs().max(b.abs())
}

// Every difference between the block and the union of its tiles; empty when
// each device of the block sits in exactly one tile with its model, nets and size.
pub fn compare(block: &Subckt, tiles: &[Subckt]) -> Vec<String> {
    let mut faults = Vec::new();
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

    #[test]
    fn nothing_to_compare_fails() {
        assert!(!compare(&one(BLOCK), &[]).is_empty());
        let empty = one(".subckt blk A\n.ends\n");
        assert!(!compare(&empty, &tiles(".subckt n A\n.ends\n")).is_empty());
    }
}
