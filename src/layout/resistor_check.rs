// ----------------------------------------------------------------------------
// resistor_check.rs  extracted unit strings against the schematic
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use crate::kit::passives;
use crate::layout::netlist::{self, Instance};

// ----------------------------------------------------------------------------
// Netlist reader
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub name: String,
    pub ends: [String; 2],
    pub width: f64,
    pub length: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub units: Vec<Unit>,
}

// One res_xhigh_po instance, or None for any other device
fn unit(instance: &Instance, at: &str) -> Result<Option<Unit>, String> {
    let model = instance.model.as_str();
    let Some(named_width) = passives::width_of_model(model) else {
        return Ok(None);
    };
    let nets = &instance.nets;
    if nets.len() != 3 {
        return Err(format!("{at}: {model} has {} nets, not its two ends and body", nets.len()));
    }
    let mut width = named_width;
    let mut length = None;
    for (key, value) in &instance.params {
        match key.as_str() {
            "w" => match named_width {
                Some(named) if (named - value).abs() > 1e-9 => return Err(format!("{at}: w={value} against the {named} um of {model}")),
                _ => width = Some(*value),
            },
            "l" => length = Some(*value),
            "m" | "mult" if *value == 1.0 => {}
            "m" | "mult" => return Err(format!("{at}: {key}={value} puts units in parallel, which a string never has")),
            _ => return Err(format!("{at}: unknown parameter '{key}'")),
        }
    }
    let width = width.ok_or_else(|| format!("{at}: no width"))?;
    let length = length.ok_or_else(|| format!("{at}: no length"))?;
    if !(width > 0.0 && length > 0.0) {
        return Err(format!("{at}: width {width} and length {length} must be positive"));
    }
    Ok(Some(Unit { name: format!("X{}", instance.name), ends: [nets[0].clone(), nets[1].clone()], width, length }))
}

// One subcircuit of instances; the extraction's capacitors and wire
// resistors are passed over, and a line of any other kind fails.
pub fn parse(text: &str, origin: &str) -> Result<Netlist, String> {
    let mut all = netlist::parse(text, origin)?;
    if all.len() > 1 {
        return Err(format!("{origin}: {} subcircuits; the check reads one tile", all.len()));
    }
    let subckt = all.remove(0);
    let mut units = Vec::new();
    for instance in &subckt.instances {
        if let Some(u) = unit(instance, &format!("{origin}:{}", instance.line))? {
            units.push(u);
        }
    }
    Ok(Netlist { name: subckt.name, ports: subckt.ports, units })
}

pub fn read(path: &Path) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

// ----------------------------------------------------------------------------
// Strings between ports
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub ends: [String; 2],
    pub units: Vec<usize>,
}

impl Chain {
    fn key(&self) -> (String, String) {
        let [a, b] = self.ends.clone();
        if a <= b { (a, b) } else { (b, a) }
    }
}

// Every string of units from a port through inner nodes to a port, and the
// units whose two ends share a net (dummies)
pub fn chains(n: &Netlist) -> Result<(Vec<Chain>, Vec<usize>), String> {
    let mut touching: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    let mut shorted = Vec::new();
    for (index, u) in n.units.iter().enumerate() {
        if u.ends[0] == u.ends[1] {
            shorted.push(index);
            continue;
        }
        for end in &u.ends {
            touching.entry(end.as_str()).or_default().push(index);
        }
    }
    let other = |index: usize, net: &str| -> String {
        let [a, b] = &n.units[index].ends;
        if a == net { b.clone() } else { a.clone() }
    };

    let mut used = vec![false; n.units.len()];
    let mut found = Vec::new();
    for port in &n.ports {
        for &first in touching.get(port.as_str()).map(|v| v.as_slice()).unwrap_or(&[]) {
            if used[first] {
                continue;
            }
            used[first] = true;
            let mut units = vec![first];
            let mut at = other(first, port);
            while !n.ports.contains(&at) {
                let here = &touching[at.as_str()];
                if here.len() != 2 {
                    let names: Vec<&str> = here.iter().map(|i| n.units[*i].name.as_str()).collect();
                    return Err(format!("node {at} joins {} units ({}), where a string node joins two", here.len(), names.join(", ")));
                }
                let last = *units.last().unwrap();
                let next = if here[0] == last { here[1] } else { here[0] };
                if used[next] {
                    return Err(format!("unit {} closes a loop at node {at}", n.units[next].name));
                }
                used[next] = true;
                units.push(next);
                at = other(next, &at);
            }
            found.push(Chain { ends: [port.clone(), at], units });
        }
    }
    for (index, u) in n.units.iter().enumerate() {
        if !used[index] && u.ends[0] != u.ends[1] {
            return Err(format!("unit {} lies in no string between two ports", u.name));
        }
    }
    Ok((found, shorted))
}

// name of a schematic string, the instance name less its X and unit number
fn stem(instance: &str) -> &str {
    let bare = instance.strip_prefix(['X', 'x']).unwrap_or(instance);
    match bare.rsplit_once('_') {
        Some((name, number)) if !number.is_empty() && number.chars().all(|c| c.is_ascii_digit()) => name,
        _ => bare,
    }
}

// A schematic string is turned to run from its first unit to its last.
fn in_unit_order(chain: &Chain, n: &Netlist) -> Chain {
    let number = |index: usize| -> u64 {
        let name = &n.units[index].name;
        name.rsplit_once('_').and_then(|(_, k)| k.parse().ok()).unwrap_or(0)
    };
    let (first, last) = (chain.units[0], chain.units[chain.units.len() - 1]);
    if number(first) <= number(last) {
        return chain.clone();
    }
    let [a, b] = chain.ends.clone();
    Chain { ends: [b, a], units: chain.units.iter().rev().copied().collect() }
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

// how far a drawn width or unit length may lie from the schematic's
pub const TOLERANCE: f64 = 0.01;

pub struct Outcome {
    pub lines: Vec<String>,
    pub faults: Vec<String>,
}

fn apart(drawn: f64, wanted: f64) -> f64 {
    (drawn - wanted).abs() / wanted
}

// the unit whose figure lies farthest from the wanted one
fn worst(n: &Netlist, units: &[usize], figure: impl Fn(&Unit) -> f64, wanted: f64) -> (usize, f64) {
    let mut pick = (units[0], figure(&n.units[units[0]]));
    for &index in units {
        let value = figure(&n.units[index]);
        if apart(value, wanted) > apart(pick.1, wanted) {
            pick = (index, value);
        }
    }
    pick
}

// Units in series must agree exactly, width and unit length within the tolerance.
pub fn check(extracted: &Netlist, schematic: &Netlist, tolerance: f64) -> Result<Outcome, String> {
    let (drawn, dummies) = chains(extracted).map_err(|e| format!("extracted netlist: {e}"))?;
    let (wanted, _) = chains(schematic).map_err(|e| format!("schematic: {e}"))?;
    let wanted: Vec<Chain> = wanted.iter().map(|c| in_unit_order(c, schematic)).collect();
    if wanted.is_empty() {
        return Err("the schematic holds no res_xhigh_po string".into());
    }
    let mut lines = vec![format!("{:<8} {:<14} {:>6} {:>9} {:>10}   schematic", "resistor", "ends", "units", "W (um)", "L (um)")];
    let mut faults = Vec::new();
    let mut matched = vec![false; drawn.len()];

    for chain in &wanted {
        let name = stem(&schematic.units[chain.units[0]].name);
        if chain.units.iter().any(|i| stem(&schematic.units[*i].name) != name) {
            return Err(format!("schematic: the string between {} and {} mixes units of more resistors than {name}", chain.ends[0], chain.ends[1]));
        }
        let first = &schematic.units[chain.units[0]];
        let (w, l) = (first.width, first.length);
        if chain.units.iter().any(|i| schematic.units[*i].width != w || schematic.units[*i].length != l) {
            faults.push(format!("{name}: its schematic units differ in width or length"));
            continue;
        }
        if wanted.iter().filter(|c| c.key() == chain.key()).count() > 1 {
            faults.push(format!("{name}: more than one schematic resistor runs between {} and {}", chain.ends[0], chain.ends[1]));
            continue;
        }
        let ends = format!("{} - {}", chain.ends[0], chain.ends[1]);
        let candidates: Vec<usize> = (0..drawn.len()).filter(|i| drawn[*i].key() == chain.key()).collect();
        let index = match candidates.as_slice() {
            [] => {
                faults.push(format!("{name}: no string of units between {} and {} in the extracted netlist", chain.ends[0], chain.ends[1]));
                continue;
            }
            [one] => *one,
            _ => {
                faults.push(format!("{name}: {} strings run between {} and {} in the extracted netlist", candidates.len(), chain.ends[0], chain.ends[1]));
                continue;
            }
        };
        matched[index] = true;
        let found = &drawn[index];

        let count = found.units.len();
        if count != chain.units.len() {
            faults.push(format!("{name}: {count} units in series in the layout, {} in the schematic", chain.units.len()));
        }
        let (wide, width) = worst(extracted, &found.units, |u| u.width, w);
        if apart(width, w) > tolerance {
            let unit = &extracted.units[wide].name;
            faults.push(format!("{name}: width {width:.3} um in unit {unit} of the layout, {w:.3} um in the schematic ({:.2}% apart)", 100.0 * apart(width, w)));
        }
        let (long, length) = worst(extracted, &found.units, |u| u.length, l);
        if apart(length, l) > tolerance {
            let unit = &extracted.units[long].name;
            faults.push(format!("{name}: unit length {length:.3} um in unit {unit} of the layout, {l:.3} um in the schematic ({:.2}% apart)", 100.0 * apart(length, l)));
        }
        lines.push(format!("{name:<8} {ends:<14} {count:>6} {width:>9.3} {length:>10.3}   {} of {w:.3} x {l:.3} um", chain.units.len()));
    }
    for (index, chain) in drawn.iter().enumerate() {
        if !matched[index] && !wanted.iter().any(|c| c.key() == chain.key()) {
            faults.push(format!("a string of {} units between {} and {} in the extracted netlist is no schematic resistor", chain.units.len(), chain.ends[0], chain.ends[1]));
        }
    }
    lines.push(format!("{} dummy units with both ends on one net", dummies.len()));
    Ok(Outcome { lines, faults })
}

#[cfg(test)]
mod tests {
    use super::*;

    const TILE: &str = "* tile
.subckt t a b VSS
Xr_1 a r_1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=10
Xr_2 r_1 b VSS sky130_fd_pr__res_xhigh_po
+ W=0.69 L=10
Xs_1 b VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=10
.ends t
";

    #[test]
    fn reader_takes_continuations_and_model_widths() {
        let n = parse(TILE, "tile").unwrap();
        assert_eq!(n.ports, vec!["a", "b", "VSS"]);
        assert_eq!(n.units.len(), 3);
        assert_eq!(n.units[1].width, 0.69);
        let magic = parse(".subckt t a VSS\nX0 a VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\nC0 a VSS 1.5f\n.ends t\n", "magic").unwrap();
        assert_eq!(magic.units[0].width, 0.69);
    }

    #[test]
    fn reader_refuses_what_it_cannot_read() {
        for bad in [
            ".subckt t a VSS\nX0 a VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=ten\n.ends t\n",
            ".subckt t a VSS\nX0 a VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\n.ends t\n",
            ".subckt t a VSS\nX0 a VSS VSS sky130_fd_pr__res_xhigh_po l=10\n.ends t\n",
            ".subckt t a VSS\nX0 a VSS VSS sky130_fd_pr__res_xhigh_po_0p69 w=0.35 l=10\n.ends t\n",
            ".subckt t a VSS\nX0 a VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10 m=2\n.ends t\n",
            ".subckt t a VSS\nM0 a VSS VSS VSS nfet\n.ends t\n",
            ".subckt t a VSS\nX0 a VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\n",
            "X0 a VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\n",
            "* nothing\n",
        ] {
            assert!(parse(bad, "case").is_err(), "{bad}");
        }
    }

    #[test]
    fn strings_run_from_port_to_port() {
        let n = parse(TILE, "tile").unwrap();
        let (found, dummies) = chains(&n).unwrap();
        assert!(dummies.is_empty());
        let ends: Vec<[&str; 2]> = found.iter().map(|c| [c.ends[0].as_str(), c.ends[1].as_str()]).collect();
        assert_eq!(ends, vec![["a", "b"], ["b", "VSS"]]);
        assert_eq!(found[0].units, vec![0, 1]);
        assert_eq!(stem("Xr_12"), "r");
        assert_eq!(stem("x_rv_2"), "_rv");
    }

    #[test]
    fn branch_or_loop_fails() {
        let branch = ".subckt t a b VSS\nX1 a n VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\nX2 n b VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\nX3 n VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\n.ends t\n";
        assert!(chains(&parse(branch, "branch").unwrap()).unwrap_err().contains("joins 3 units"));
        let lone = ".subckt t a VSS\nX1 m n VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\nX2 n m VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\n.ends t\n";
        assert!(chains(&parse(lone, "lone").unwrap()).unwrap_err().contains("no string"));
    }

    #[test]
    fn worst_unit_in_either_order() {
        let n = parse(TILE, "tile").unwrap();
        let mut far = n.clone();
        far.units[0].length = 10.2;
        far.units[1].length = 9.95;
        assert_eq!(worst(&far, &[0, 1], |u| u.length, 10.0), (0, 10.2));
        assert_eq!(worst(&far, &[1, 0], |u| u.length, 10.0), (0, 10.2));
        far.units[0].length = 9.7;
        assert_eq!(worst(&far, &[0, 1], |u| u.length, 10.0), (0, 9.7));
        assert_eq!(worst(&far, &[1, 0], |u| u.length, 10.0), (0, 9.7));
    }
}
