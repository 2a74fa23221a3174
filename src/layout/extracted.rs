// ----------------------------------------------------------------------------
// extracted.rs     Magic's extraction folded back into the schematic's devices
// ----------------------------------------------------------------------------

// Magic writes every finger as a device of its own and every resistor unit
// as a body of its own: 907 MOS and 196 resistor instances for the buffer's
// 44 devices and six resistors. Each instance carries its own copy of the
// kit's model, so the benches ran about ten times slower, and unit strings
// drove some runs to false roots. The fold keeps every net and every
// parasitic capacitor and gives ngspice the schematic's device count.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::kit::passives::{self, RESISTOR_MODEL};
use crate::layout::netlist::{Instance, Parasitic, Subckt};
use crate::sizing::strings;

#[derive(Clone, Debug, Default)]
struct Fingers {
    count: f64,
    junctions: [f64; 4],
}

#[derive(Clone, Debug, PartialEq)]
pub struct Folded {
    pub text: String,
    pub mos_in: usize,
    pub mos_out: usize,
    pub units_in: usize,
    pub resistors_out: usize,
    pub capacitance_in: f64,
    pub capacitance_out: f64,
}

fn is_mos(model: &str) -> bool {
    model.contains("fet_")
}

fn is_unit(model: &str) -> bool {
    model.starts_with(RESISTOR_MODEL)
}

// ----------------------------------------------------------------------------
// MOS fingers
// ----------------------------------------------------------------------------

// Fingers in parallel share model, W, L, gate, bulk and the pair of
// diffusion nets; a finger drawn the other way round has its drain and
// source junctions swapped onto the kept order.
fn fold_mos(instances: &[&Instance]) -> Result<Vec<(String, [String; 4], f64, f64, Fingers)>, String> {
    let mut groups: BTreeMap<(String, String, String, String, String, u64, u64), Fingers> = BTreeMap::new();
    for i in instances {
        if i.nets.len() != 4 {
            return Err(format!("line {}: {} has {} nets, not four", i.line, i.name, i.nets.len()));
        }
        let (w, l) = match (i.param("w"), i.param("l")) {
            (Some(w), Some(l)) if w > 0.0 && l > 0.0 => (w, l),
            _ => return Err(format!("line {}: {} has no W or L", i.line, i.name)),
        };
        let get = |key: &str| i.param(key).unwrap_or(0.0);
        let count = i.param("m").unwrap_or(1.0);
        let mut junctions = [get("ad"), get("as"), get("pd"), get("ps")];
        let (mut drain, mut source) = (i.nets[0].clone(), i.nets[2].clone());
        if drain > source {
            std::mem::swap(&mut drain, &mut source);
            junctions = [junctions[1], junctions[0], junctions[3], junctions[2]];
        }
        let key = (i.model.clone(), drain, i.nets[1].clone(), source, i.nets[3].clone(), w.to_bits(), l.to_bits());
        let entry = groups.entry(key).or_default();
        entry.count += count;
        for (sum, value) in entry.junctions.iter_mut().zip(junctions) {
            *sum += count * value;
        }
    }
    Ok(groups
        .into_iter()
        .map(|((model, drain, gate, source, bulk, w, l), fingers)| (model, [drain, gate, source, bulk], f64::from_bits(w), f64::from_bits(l), fingers))
        .collect())
}

// ----------------------------------------------------------------------------
// Resistor strings
// ----------------------------------------------------------------------------

struct Chain {
    ends: [String; 2],
    body: String,
    width: f64,
    ohms: f64,
    // inner nets from the first end to the second
    inner: Vec<String>,
}

// A unit string runs between two nets that something else also touches;
// every net inside it joins exactly two units and nothing but parasitics.
fn fold_units(units: &[&Instance], others: &[&Instance], ports: &[String]) -> Result<Vec<Chain>, String> {
    let mut touches: BTreeMap<&str, usize> = BTreeMap::new();
    for i in others {
        for net in &i.nets {
            *touches.entry(net).or_default() += 1;
        }
    }
    for port in ports {
        *touches.entry(port).or_default() += 1;
    }
    let mut ends_of: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    let mut live = Vec::new();
    for (k, u) in units.iter().enumerate() {
        if u.nets.len() != 3 {
            return Err(format!("line {}: {} has {} nets, not two ends and a body", u.line, u.name, u.nets.len()));
        }
        // a dummy unit has both ends on one net
        if u.nets[0] == u.nets[1] {
            continue;
        }
        live.push(k);
        for net in &u.nets[..2] {
            ends_of.entry(net).or_default().push(k);
        }
    }
    let inner = |net: &str| touches.get(net).copied().unwrap_or(0) == 0 && ends_of.get(net).map_or(0, |v| v.len()) == 2;
    for (net, list) in &ends_of {
        if touches.get(net).copied().unwrap_or(0) == 0 && list.len() != 2 {
            return Err(format!("net {net} joins {} resistor units and nothing else", list.len()));
        }
    }

    let mut used = vec![false; units.len()];
    let mut chains = Vec::new();
    for &start in &live {
        if used[start] {
            continue;
        }
        // walk to one end of the string, then along it to the other
        let mut at = start;
        let mut toward = units[start].nets[0].clone();
        while inner(&toward) {
            let next = ends_of[toward.as_str()].iter().copied().find(|&k| k != at).unwrap();
            if next == start {
                return Err(format!("resistor units around net {toward} close a loop"));
            }
            let other = if units[next].nets[0] == toward { units[next].nets[1].clone() } else { units[next].nets[0].clone() };
            at = next;
            toward = other;
        }
        let first_end = toward;
        let mut chain = Chain { ends: [first_end.clone(), String::new()], body: units[at].nets[2].clone(), width: 0.0, ohms: 0.0, inner: Vec::new() };
        let mut here = first_end;
        let mut unit = at;
        loop {
            used[unit] = true;
            let u = units[unit];
            let width = passives::width_of_model(&u.model).flatten().or(u.param("w")).ok_or_else(|| format!("line {}: {} has no width", u.line, u.name))?;
            let length = u.param("l").ok_or_else(|| format!("line {}: {} has no length", u.line, u.name))?;
            if chain.width != 0.0 && chain.width != width {
                return Err(format!("line {}: {} is {width} um wide in a string of {} um units", u.line, u.name, chain.width));
            }
            if u.nets[2] != chain.body {
                return Err(format!("line {}: {} has its body on {} in a string on {}", u.line, u.name, u.nets[2], chain.body));
            }
            chain.width = width;
            chain.ohms += passives::resistance(passives::SHEET, width, length);
            let far = if u.nets[0] == here { u.nets[1].clone() } else { u.nets[0].clone() };
            if !inner(&far) {
                chain.ends[1] = far;
                break;
            }
            chain.inner.push(far.clone());
            unit = ends_of[far.as_str()].iter().copied().find(|&k| k != unit).unwrap();
            here = far;
        }
        chains.push(chain);
    }
    Ok(chains)
}

// ----------------------------------------------------------------------------
// Fold
// ----------------------------------------------------------------------------

fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn fold(extracted: &Subckt) -> Result<Folded, String> {
    if !extracted.parasitics.iter().all(|p| p.name.to_ascii_lowercase().starts_with('c')) {
        return Err(format!("{}: wire resistors in the extraction; the fold takes capacitances only", extracted.name));
    }
    let mos: Vec<&Instance> = extracted.instances.iter().filter(|i| is_mos(&i.model)).collect();
    let units: Vec<&Instance> = extracted.instances.iter().filter(|i| is_unit(&i.model)).collect();
    let others: Vec<&Instance> = extracted.instances.iter().filter(|i| !is_mos(&i.model) && !is_unit(&i.model)).collect();
    if mos.is_empty() {
        return Err(format!("{}: no MOS device in the extraction", extracted.name));
    }

    let folded_mos = fold_mos(&mos)?;
    let not_units: Vec<&Instance> = mos.iter().chain(&others).copied().collect();
    let chains = fold_units(&units, &not_units, &extracted.ports)?;

    // a parasitic on a string's inner net moves to the nearer end of it
    let mut moved_to: BTreeMap<&str, &str> = BTreeMap::new();
    for chain in &chains {
        let half = chain.inner.len() as f64 / 2.0;
        for (k, net) in chain.inner.iter().enumerate() {
            let end = if (k as f64) < half { &chain.ends[0] } else { &chain.ends[1] };
            moved_to.insert(net, end);
        }
    }
    let mut parasitics: Vec<Parasitic> = Vec::new();
    for p in &extracted.parasitics {
        let a = moved_to.get(p.nets[0].as_str()).copied().unwrap_or(&p.nets[0]).to_string();
        let b = moved_to.get(p.nets[1].as_str()).copied().unwrap_or(&p.nets[1]).to_string();
        if a != b {
            parasitics.push(Parasitic { name: p.name.clone(), nets: [a, b], value: p.value });
        }
    }

    let mut text = String::new();
    writeln!(text, "* {}: Magic's extraction with parallel fingers and unit strings folded", extracted.name).unwrap();
    writeln!(text, ".subckt {} {}", extracted.name, extracted.ports.join(" ")).unwrap();
    for (k, (model, nets, w, l, fingers)) in folded_mos.iter().enumerate() {
        let m = fingers.count;
        let [ad, as_, pd, ps] = fingers.junctions.map(|sum| number(sum / m));
        writeln!(text, "Xm{k} {} {model} W={} L={} m={} mult={} ad={ad} as={as_} pd={pd} ps={ps}", nets.join(" "), number(*w), number(*l), number(m), number(m)).unwrap();
    }
    for (k, chain) in chains.iter().enumerate() {
        let length = strings::length_for_value(chain.width, chain.ohms);
        writeln!(text, "Xr{k} {} {} {} {RESISTOR_MODEL} W={} L={}", chain.ends[0], chain.ends[1], chain.body, number(chain.width), number(length)).unwrap();
    }
    for other in &others {
        let params: Vec<String> = other.params.iter().map(|(k, v)| format!("{k}={}", number(*v))).collect();
        writeln!(text, "X{} {} {} {}", other.name, other.nets.join(" "), other.model, params.join(" ")).unwrap();
    }
    for p in &parasitics {
        writeln!(text, "{} {} {} {:e}", p.name, p.nets[0], p.nets[1], p.value).unwrap();
    }
    writeln!(text, ".ends {}", extracted.name).unwrap();

    Ok(Folded {
        text,
        mos_in: mos.len(),
        mos_out: folded_mos.len(),
        units_in: units.len(),
        resistors_out: chains.len(),
        capacitance_in: extracted.parasitics.iter().map(|p| p.value).sum(),
        capacitance_out: parasitics.iter().map(|p| p.value).sum(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::netlist::parse;

    const CASE: &str = "* two fingers of m1 drawn both ways, one of m2, a three-unit string
.subckt blk A B VDD VSS
X0 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=2 pd=3 ps=4 w=6 l=1
X1 S G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 as=6 pd=7 ps=8 w=6 l=1
X2 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 pd=1 ps=1 w=6 l=2
X3 A n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
X4 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
X5 n2 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
X6 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
C0 n1 VDD 1f
C1 n2 VDD 2f
C2 A B 4f
C3 n1 A 8f
.ends blk
";

    fn folded(text: &str) -> Result<Folded, String> {
        fold(&parse(text, "case")?.remove(0))
    }

    #[test]
    fn parallel_fingers_fold_with_their_junctions() {
        let f = folded(CASE).unwrap();
        assert_eq!((f.mos_in, f.mos_out), (3, 2));
        // X1 drawn the other way: its source junction is A's, its drain S's
        assert!(f.text.contains("Xm0 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 m=2 mult=2 ad=3.5 as=3.5 pd=5.5 ps=5.5\n"), "{}", f.text);
        assert!(f.text.contains("Xm1 A G S VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 m=1 mult=1"), "{}", f.text);
    }

    #[test]
    fn unit_strings_fold_into_one_body_of_their_value() {
        let f = folded(CASE).unwrap();
        assert_eq!((f.units_in, f.resistors_out), (4, 1));
        let line = f.text.lines().find(|l| l.starts_with("Xr0")).unwrap();
        let length: f64 = line.rsplit("L=").next().unwrap().parse().unwrap();
        let three = 3.0 * passives::resistance(passives::SHEET, 0.69, 10.0);
        let one = passives::resistance(passives::SHEET, 0.69, length);
        assert!((one - three).abs() < 1e-3 * three, "{one} against {three}");
        assert!(line.starts_with("Xr0 A B VSS"), "{line}");

        // inner caps move to the nearer end; one across a segment is dropped
        assert!(f.text.contains("C0 A VDD 1e-15") && f.text.contains("C1 B VDD 2e-15"), "{}", f.text);
        assert!(!f.text.contains("C3 "), "{}", f.text);
        assert!((f.capacitance_in - 15e-15).abs() < 1e-20 && (f.capacitance_out - 7e-15).abs() < 1e-20);
    }

    #[test]
    fn strings_that_branch_or_loop_and_wire_resistors_fail() {
        let branch = CASE.replace("X6 VSS VSS VSS", "X6 n1 VDD VSS");
        let err = folded(&branch).unwrap_err();
        assert!(err.contains("net n1 joins 3 resistor units"), "{err}");

        let ring = ".subckt blk A VSS\nX0 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1\nX1 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\nX2 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\n.ends\n";
        assert!(folded(ring).unwrap_err().contains("close a loop"));

        let wire = CASE.replace("C3 n1 A 8f", "R0 n1 A 8");
        assert!(folded(&wire).unwrap_err().contains("wire resistors"));

        let bare = ".subckt blk A VSS\nX3 A VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\n.ends\n";
        assert!(folded(bare).unwrap_err().contains("no MOS"));

        let no_size = CASE.replace("ad=1 as=1 pd=1 ps=1 w=6 l=2", "ad=1");
        assert!(folded(&no_size).unwrap_err().contains("no W or L"));
    }
}
