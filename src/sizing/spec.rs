// ----------------------------------------------------------------------------
// spec.rs          limits file reader
// ----------------------------------------------------------------------------

use serde::Deserialize;
use std::path::Path;

use crate::sizing::inputs::{InputError, Source};

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub res: Option<String>,
    pub cap: Option<String>,
    pub vdd: f64,
    pub temp: f64,
    pub params: Option<toml::Table>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct At {
    pub vdd: Option<Vec<f64>>,
    pub temp: Option<Vec<f64>>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub about: String,
    pub at: Option<At>,
    pub stretch: Option<bool>,
    pub samples: Option<u32>,
    pub statistic: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub kind: String,
    pub kit: String,
    pub corner: Vec<Corner>,
    pub spec: Vec<Row>,
}

impl Limits {
    pub fn load(path: &Path) -> Result<Limits, String> {
        let source = Source::read(path)?;
        Ok(Limits::from_source(&source)?)
    }

    fn from_source(source: &Source) -> Result<Limits, InputError> {
        let limits: Limits = source.parse()?;
        for (index, row) in limits.spec.iter().enumerate() {
            if row.min.is_none() && row.max.is_none() {
                let line = source.line_of("spec", Some(index), "name");
                return Err(source.error(line, format!("spec '{}'", row.name), "the row has no limit"));
            }
        }
        if limits.corner.is_empty() {
            return Err(source.error(None, "key 'corner'", "no corner"));
        }
        Ok(limits)
    }

    // A limits file of a kit and kind that the caller serves
    pub fn load_served(path: &Path, kit: &str, kind: &str) -> Result<Limits, String> {
        let source = Source::read(path)?;
        let limits = Limits::from_source(&source)?;
        if limits.kit != kit {
            return Err(source.key_error("", "kit", format!("kit '{}' is not served; only '{kit}' is", limits.kit)).into());
        }
        if limits.kind != kind {
            return Err(source.key_error("", "kind", format!("kind '{}' is not served; only '{kind}' is", limits.kind)).into());
        }
        Ok(limits)
    }

    // A binding row's bound, named by the file so no limit is typed twice
    pub fn bound(&self, name: &str, file: &Path) -> Result<f64, String> {
        let row = self
            .spec
            .iter()
            .find(|r| r.name == name)
            .ok_or_else(|| format!("{}: no row {name}", file.display()))?;
        if row.stretch == Some(true) {
            return Err(format!("{}: row {name} is a stretch row, not binding", file.display()));
        }
        row.min.or(row.max).ok_or_else(|| format!("{}: row {name} has no limit", file.display()))
    }

    // supplies every binding row is held at
    pub fn supplies(&self) -> Vec<f64> {
        self.held_at(|at| at.vdd.as_ref(), |corner| corner.vdd)
    }

    // temperatures every binding row is held at
    pub fn temperatures(&self) -> Vec<f64> {
        self.held_at(|at| at.temp.as_ref(), |corner| corner.temp)
    }

    fn held_at(&self, listed: impl Fn(&At) -> Option<&Vec<f64>>, own: impl Fn(&Corner) -> f64) -> Vec<f64> {
        let mut all: Vec<f64> = self.spec.iter().filter_map(|r| listed(r.at.as_ref()?)).flatten().copied().collect();
        all.extend(self.corner.iter().map(own));
        all.sort_by(f64::total_cmp);
        all.dedup();
        all
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn buffer_limits_read() {
        let path = Path::new("signoff/dac_buffer.limits.toml");
        let limits = Limits::load(path).unwrap();
        assert_eq!(limits.corner.len(), 3);
        assert_eq!(limits.bound("unity_gain_bandwidth", path).unwrap(), 3e6);
        assert_eq!(limits.bound("quiescent_current", path).unwrap(), 200.0);
        assert_eq!(limits.supplies(), vec![3.0, 3.3, 3.6]);
        assert_eq!(limits.temperatures(), vec![-40.0, 27.0, 125.0]);
        assert!(limits.bound("gain_margin", path).is_err());
        assert!(limits.bound("no_such_row", path).is_err());
    }

    #[test]
    fn limits_errors_name_the_file() {
        let err = Limits::load(Path::new("tests/cases/no_such_limits.toml")).unwrap_err();
        assert!(err.contains("no_such_limits.toml"), "{err}");
        let err = Limits::load(Path::new("tests/cases/design_garbled.toml")).unwrap_err();
        assert!(err.contains("design_garbled.toml"), "{err}");
    }
}
