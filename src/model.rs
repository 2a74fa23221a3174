// ----------------------------------------------------------------------------
// model.rs         devices, resistors and capacitors at a corner
// ----------------------------------------------------------------------------

use crate::design::Polarity;
use crate::tables::{Quantity, Table, TableError, TableSet};

// ----------------------------------------------------------------------------
// Corner of the model
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub process: String,
    pub temp: i32,
    pub vdd: f64,
}

impl Point {
    pub fn label(&self) -> String {
        format!("{} {} C {} V", self.process, self.temp, self.vdd)
    }

    // resistors and capacitors follow the process corner, as the limits file has them
    fn spread(&self) -> f64 {
        match self.process.as_str() {
            "ss" => 1.0,
            "ff" => -1.0,
            _ => 0.0,
        }
    }
}

pub struct Kit<'a> {
    pub nfet: &'a TableSet,
    pub pfet: &'a TableSet,
}

// One device kind at one corner. Voltages are magnitudes referred to the source.
pub struct Env<'a> {
    pub point: Point,
    n: &'a Table,
    p: &'a Table,
}

#[derive(Clone, Copy, Debug)]
pub struct Small {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub cgg: f64,
    pub vdsat: f64,
}

impl<'a> Env<'a> {
    pub fn new(kit: &Kit<'a>, point: Point) -> Result<Env<'a>, String> {
        let get = |set: &'a TableSet| {
            set.get(&point.process, point.temp)
                .ok_or_else(|| format!("no table at {} {} C", point.process, point.temp))
        };
        Ok(Env { n: get(kit.nfet)?, p: get(kit.pfet)?, point })
    }

    fn table(&self, polarity: Polarity) -> &Table {
        match polarity {
            Polarity::N => self.n,
            Polarity::P => self.p,
        }
    }

    fn clamp(vds: f64, vsb: f64) -> (f64, f64) {
        (vds.clamp(0.025, 3.6), vsb.clamp(0.0, 3.6))
    }

    pub fn small(&self, polarity: Polarity, length: f64, width: f64, vgs: f64, vds: f64, vsb: f64) -> Result<Small, TableError> {
        let (vds, vsb) = Self::clamp(vds, vsb);
        let t = self.table(polarity);
        let quantities = [Quantity::Id, Quantity::Gm, Quantity::Gds, Quantity::Gmb, Quantity::Cgg, Quantity::Vdsat];
        let [id, gm, gds, gmb, cgg, vdsat] = t.values(quantities, length, vsb, vds, vgs.clamp(0.0, 3.6))?;
        Ok(Small { id: id * width, gm: gm * width, gds: gds * width, gmb: gmb * width, cgg: cgg * width, vdsat })
    }

    // VGS that carries the current, by bisection on the rising ID(VGS)
    //
    // The bisection runs on the table's slice at this length, VSB and VDS. It
    // keeps all 50 halvings rather than stopping at a tolerance, because the
    // last halvings set the final bits of VGS, and the sizing outputs must
    // stay byte for byte those of earlier runs.
    pub fn vgs_for(&self, polarity: Polarity, length: f64, width: f64, current: f64, vds: f64, vsb: f64) -> Result<f64, String> {
        let (vds, vsb) = Self::clamp(vds, vsb);
        let slice = self.table(polarity).slice(Quantity::Id, length, vsb, vds).map_err(|e| e.to_string())?;
        let (low, high) = (0.0, 3.6);
        if slice.at(high).map_err(|e| e.to_string())? * width < current {
            return Err(format!(
                "{:?} L = {length} um W = {width} um cannot carry {:.3} uA at VDS = {vds:.2} V, VSB = {vsb:.2} V ({})",
                polarity,
                current * 1e6,
                self.point.label()
            ));
        }
        Ok(slice.bisect(width, current, low, high, 50))
    }

    pub fn at_current(&self, polarity: Polarity, length: f64, width: f64, current: f64, vds: f64, vsb: f64) -> Result<(f64, Small), String> {
        let vgs = self.vgs_for(polarity, length, width, current, vds, vsb)?;
        let small = self.small(polarity, length, width, vgs, vds, vsb).map_err(|e| e.to_string())?;
        Ok((vgs, small))
    }

    // ------------------------------------------------------------------------
    // Passives
    // ------------------------------------------------------------------------

    pub fn sheet(&self) -> f64 {
        2000.0 + 300.0 * self.point.spread()
    }

    // res_xhigh_po body and heads. The kit's model card carries tc1 and tc2,
    // but ngspice 45 applies neither to it (the same 157.7 kohm at -40, 25 and
    // 125 C), so the model holds the value over temperature as the simulator does.
    pub fn resistance(&self, w: f64, l: f64) -> f64 {
        let sheet = self.sheet();
        let weff = w - 0.056 - 0.0672 * (0.69 - w).max(0.0);
        let body = sheet * (l - 0.0592) / weff;
        let head = 188.2 / (weff + 1.41);
        body + 2.0 * head
    }

    pub fn capacitance(&self, w: f64, l: f64) -> f64 {
        let per_area = match self.point.spread() {
            s if s > 0.0 => 2.23e-15,
            s if s < 0.0 => 1.78e-15,
            _ => 2.0e-15,
        };
        per_area * w * l
    }
}

// length of a res_xhigh_po of width w for a value at the typical sheet
pub fn resistor_length(w: f64, ohms: f64) -> f64 {
    let weff = w - 0.056 - 0.0672 * (0.69 - w).max(0.0);
    let head = 188.2 / (weff + 1.41);
    let body = (ohms - 2.0 * head).max(0.0);
    let l = body * weff / 2000.0 + 0.0592;
    (l * 100.0).round() / 100.0
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    #[test]
    fn resistor_length_inverts_the_value() {
        for (w, ohms) in [(0.35, 1e6), (0.69, 150e3), (5.73, 1500.0)] {
            let l = resistor_length(w, ohms);
            let env_point = Point { process: "tt".into(), temp: 27, vdd: 3.3 };
            let value = resistance_at(&env_point, w, l);
            assert!((value - ohms).abs() / ohms < 0.01, "{w} {l} {value}");
        }
    }

    fn resistance_at(point: &Point, w: f64, l: f64) -> f64 {
        let dummy = Table { device: String::new(), process: String::new(), temp: 0, width_um: 1.0, axes: Default::default(), data: Vec::new() };
        let env = Env { point: point.clone(), n: &dummy, p: &dummy };
        env.resistance(w, l)
    }

    #[test]
    fn resistor_corners_and_temperature() {
        let at = |process: &str, temp: i32| resistance_at(&Point { process: process.into(), temp, vdd: 3.3 }, 0.69, 50.0);
        let nominal = at("tt", 25);
        assert!(at("ss", 25) > 1.14 * nominal && at("ff", 25) < 0.86 * nominal);
        assert_eq!(at("tt", 125), nominal);
        // 0.69 by 50 um gave 157.7 kohm in ngspice at tt, 25 C
        assert!((nominal - 157.7e3).abs() / 157.7e3 < 0.01, "{nominal}");
    }

    // ------------------------------------------------------------------------
    // VGS search against the bisection on Table::value it replaced
    // ------------------------------------------------------------------------

    fn small_set(device: &str) -> TableSet {
        let path = Path::new("tests/cases/tables").join(format!("{device}_tt_27.tbl"));
        TableSet { tables: vec![Table::load(&path).unwrap()] }
    }

    fn plain_vgs_for(env: &Env, polarity: Polarity, length: f64, width: f64, current: f64, vds: f64, vsb: f64) -> Result<f64, String> {
        let (vds, vsb) = Env::clamp(vds, vsb);
        let t = env.table(polarity);
        let id = |vgs: f64| t.value(Quantity::Id, length, vsb, vds, vgs).map(|v| v * width).map_err(|e| e.to_string());
        let (mut low, mut high) = (0.0, 3.6);
        if id(high)? < current {
            return Err(format!(
                "{:?} L = {length} um W = {width} um cannot carry {:.3} uA at VDS = {vds:.2} V, VSB = {vsb:.2} V ({})",
                polarity,
                current * 1e6,
                env.point.label()
            ));
        }
        for _ in 0..50 {
            let middle = 0.5 * (low + high);
            if id(middle)? < current { low = middle } else { high = middle }
        }
        Ok(0.5 * (low + high))
    }

    #[test]
    fn vgs_search_matches_the_plain_bisection() {
        let (nfet, pfet) = (small_set("nfet_g5v0d10v5"), small_set("pfet_g5v0d10v5"));
        let kit = Kit { nfet: &nfet, pfet: &pfet };
        let env = Env::new(&kit, Point { process: "tt".into(), temp: 27, vdd: 3.3 }).unwrap();
        let slices = [
            (Polarity::N, 0.65, 1.6, 0.0),
            (Polarity::N, 2.0, 1.65, 2.2),
            (Polarity::N, 1.2, 0.04, 0.7),
            (Polarity::P, 0.5, 1.7, 0.0),
            (Polarity::P, 1.5, 0.8, 2.4),
            (Polarity::P, 2.0, 1.0, 2.0),
        ];
        for (polarity, length, vds, vsb) in slices {
            for current in [5e-9, 1e-6, 4e-6, 37.5e-6, 150e-6] {
                let width = 24.0;
                let want = plain_vgs_for(&env, polarity, length, width, current, vds, vsb).unwrap();
                let got = env.vgs_for(polarity, length, width, current, vds, vsb).unwrap();
                assert!(got.to_bits() == want.to_bits(), "{polarity:?} L {length} VDS {vds} VSB {vsb} {current:e} A: {got} against {want}");
            }
        }
    }

    #[test]
    fn vgs_search_fails_as_before() {
        let (nfet, pfet) = (small_set("nfet_g5v0d10v5"), small_set("pfet_g5v0d10v5"));
        let kit = Kit { nfet: &nfet, pfet: &pfet };
        let env = Env::new(&kit, Point { process: "tt".into(), temp: 27, vdd: 3.3 }).unwrap();

        // more current than the device carries at the top of the VGS axis
        let err = env.vgs_for(Polarity::N, 2.0, 6.0, 0.1, 1.6, 0.0).unwrap_err();
        assert_eq!(err, plain_vgs_for(&env, Polarity::N, 2.0, 6.0, 0.1, 1.6, 0.0).unwrap_err());
        assert!(err.contains("cannot carry 100000.000 uA"), "{err}");

        // a length off the grid, short and long
        for length in [0.3, 2.5] {
            let err = env.vgs_for(Polarity::P, length, 6.0, 1e-6, 1.6, 0.0).unwrap_err();
            assert_eq!(err, plain_vgs_for(&env, Polarity::P, length, 6.0, 1e-6, 1.6, 0.0).unwrap_err());
            assert!(err.contains(&format!("L = {length} um is outside")), "{err}");
        }
    }
}
