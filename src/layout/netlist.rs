// ----------------------------------------------------------------------------
// netlist.rs       SPICE subcircuits read back for comparison
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: BTreeMap<String, f64>,
    pub line: usize,
}

// a capacitor or resistor line that an extraction adds
#[derive(Clone, Debug, PartialEq)]
pub struct Parasitic {
    pub name: String,
    pub nets: [String; 2],
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub parasitics: Vec<Parasitic>,
}

impl Instance {
    pub fn param(&self, key: &str) -> Option<f64> {
        self.params.get(key).copied()
    }
}

// SPICE numbers with the usual scale suffixes
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('t') => 1e12,
        s if s.starts_with('g') => 1e9,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with("mil") => 25.4e-6,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('f') => 1e-15,
        _ => return None,
    };
    value.is_finite().then_some(value * scale)
}

// Every .subckt of a file. Only X instances, an extraction's C and R lines
// and comments are allowed inside, so a line of any other form stops the
// reading with its line number.
pub fn parse(text: &str, file: &str) -> Result<Vec<Subckt>, String> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                None => return Err(format!("{file}:{}: continuation with nothing to continue", index + 1)),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }

    let mut all = Vec::new();
    let mut open: Option<Subckt> = None;
    for (number_of_line, line) in lines {
        let fail = |what: &str| format!("{file}:{number_of_line}: {what}: '{line}'");
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        match keyword.as_str() {
            ".subckt" => {
                if open.is_some() {
                    return Err(fail("a .subckt inside another"));
                }
                let name = words.get(1).ok_or_else(|| fail("a .subckt with no name"))?;
                open = Some(Subckt { name: name.to_string(), ports: words[2..].iter().map(|w| w.to_string()).collect(), instances: Vec::new(), parasitics: Vec::new() });
            }
            ".ends" => {
                let done = open.take().ok_or_else(|| fail(".ends with no .subckt"))?;
                all.push(done);
            }
            ".end" if open.is_none() => {}
            _ if (keyword.starts_with('c') || keyword.starts_with('r')) && words.len() == 4 => {
                let subckt = open.as_mut().ok_or_else(|| fail("an element outside every .subckt"))?;
                let value = number(words[3]).ok_or_else(|| fail("a value that is no number"))?;
                subckt.parasitics.push(Parasitic { name: words[0].to_string(), nets: [words[1].to_string(), words[2].to_string()], value });
            }
            _ if keyword.starts_with('x') => {
                let subckt = open.as_mut().ok_or_else(|| fail("an instance outside every .subckt"))?;
                let first_param = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
                if first_param < 3 {
                    return Err(fail("an instance needs nets and a model"));
                }
                let mut params = BTreeMap::new();
                for word in &words[first_param..] {
                    let (key, value) = word.split_once('=').ok_or_else(|| fail("a parameter without '='"))?;
                    let value = number(value).ok_or_else(|| fail(&format!("parameter '{key}' is not a number")))?;
                    if params.insert(key.to_ascii_lowercase(), value).is_some() {
                        return Err(fail(&format!("parameter '{key}' given twice")));
                    }
                }
                subckt.instances.push(Instance {
                    name: words[0][1..].to_string(),
                    nets: words[1..first_param - 1].iter().map(|w| w.to_string()).collect(),
                    model: words[first_param - 1].to_string(),
                    params,
                    line: number_of_line,
                });
            }
            _ => return Err(fail("not a .subckt, .ends, instance or comment")),
        }
    }
    if let Some(left) = open {
        return Err(format!("{file}: .subckt {} has no .ends", left.name));
    }
    if all.is_empty() {
        return Err(format!("{file}: no .subckt"));
    }
    Ok(all)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_suffixes() {
        let near = |text: &str, value: f64| (number(text).unwrap() - value).abs() <= 1e-12 * value.abs();
        assert!(near("6", 6.0) && near("2.5u", 2.5e-6) && near("3meg", 3e6));
        assert!(near("1e-3", 1e-3) && near("4m", 4e-3) && near("-2k", -2e3));
        assert_eq!(number("abc"), None);
        assert_eq!(number("1q"), None);
    }

    #[test]
    fn instances_and_continuations() {
        let text = "* top\n.subckt t A B VSS\nXm1 A B VSS VSS nfet W=6 L=2\n+ m=4\nXr1 A B VSS res W=0.69 L=10\n.ends t\n";
        let all = parse(text, "case").unwrap();
        assert_eq!(all.len(), 1);
        let m1 = &all[0].instances[0];
        assert_eq!((m1.name.as_str(), m1.model.as_str()), ("m1", "nfet"));
        assert_eq!(m1.nets, vec!["A", "B", "VSS", "VSS"]);
        assert_eq!(m1.param("m"), Some(4.0));
        assert_eq!(all[0].instances[1].param("l"), Some(10.0));

        let extracted = parse(".subckt t A VSS\nX0 A VSS VSS res l=1\nC0 A VSS 1.5f\nR0 A A_1 2.0\n.ends t\n.end\n", "case").unwrap();
        assert_eq!((extracted[0].instances.len(), extracted[0].parasitics.len()), (1, 2));
        assert_eq!(extracted[0].parasitics[0].nets, ["A", "VSS"].map(String::from));
        assert!(parse(".subckt t A\nC0 A VSS lots\n.ends\n", "case").unwrap_err().contains(":2:"));
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        for (text, line) in [
            (".subckt t A\nM1 A B C D nfet\n.ends\n", ":2:"),
            (".subckt t A\nR1 A B\n.ends\n", ":2:"),
            ("C1 A B 1f\n", ":1:"),
            (".subckt t A\nXm1 A nfet W=x\n.ends\n", ":2:"),
            (".subckt t A\nXm1 A B nfet W=1 W=2\n.ends\n", ":2:"),
            (".subckt t A\nXm1 A B nfet\n", "no .ends"),
            ("Xm1 A B nfet\n", ":1:"),
            ("", "no .subckt"),
            ("+ W=1\n", ":1:"),
        ] {
            let err = parse(text, "case").unwrap_err();
            assert!(err.contains(line), "{text:?}: {err}");
        }
    }
}
