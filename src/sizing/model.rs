// ----------------------------------------------------------------------------
// model.rs         devices, resistors and capacitors at a corner
// ----------------------------------------------------------------------------

use crate::gmid::tables::{Quantity, Table, TableError, TableSet};
use crate::kit::Polarity;
use crate::kit::passives;
use crate::sizing::network::{Devices, Operating};

// ----------------------------------------------------------------------------
// Corner of the model
// ----------------------------------------------------------------------------

// Spread of the resistors or capacitors at a corner, as the limits file names it
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Spread {
    Low,
    Typical,
    High,
}

impl Spread {
    pub fn parse(word: Option<&str>) -> Result<Spread, String> {
        match word {
            None | Some("typical") | Some("nom") => Ok(Spread::Typical),
            Some("high") => Ok(Spread::High),
            Some("low") => Ok(Spread::Low),
            Some(other) => Err(format!("'{other}' is not low, typical or high")),
        }
    }

    fn sign(self) -> f64 {
        match self {
            Spread::Low => -1.0,
            Spread::Typical => 0.0,
            Spread::High => 1.0,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub process: String,
    pub temp: i32,
    pub vdd: f64,
    pub res: Spread,
    pub cap: Spread,
}

impl Point {
    pub fn new(process: &str, temp: i32, vdd: f64) -> Point {
        Point { process: process.into(), temp, vdd, res: Spread::Typical, cap: Spread::Typical }
    }

    pub fn label(&self) -> String {
        format!("{} {} C {} V", self.process, self.temp, self.vdd)
    }
}

// The kit gives res_xhigh_po a body temperature coefficient that ngspice 45
// drops, so the sizer holds a design both ways.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ResistorModel {
    Flat,
    Kit,
}

pub struct Kit<'a> {
    pub nfet: &'a TableSet,
    pub pfet: &'a TableSet,
}

const VGS_TOLERANCE: f64 = 1e-7;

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
        let all = self.table(polarity).all(length, vsb, vds, vgs.clamp(0.0, 3.6))?;
        let get = |q: Quantity| all[q.index()];
        Ok(Small {
            id: get(Quantity::Id) * width,
            gm: get(Quantity::Gm) * width,
            gds: get(Quantity::Gds) * width,
            gmb: get(Quantity::Gmb) * width,
            cgg: get(Quantity::Cgg) * width,
            vdsat: get(Quantity::Vdsat),
        })
    }

    // VGS that carries the current, by bisection on the rising ID(VGS) down
    // to a tenth of a microvolt
    pub fn vgs_for(&self, polarity: Polarity, length: f64, width: f64, current: f64, vds: f64, vsb: f64) -> Result<f64, String> {
        let (vds, vsb) = Self::clamp(vds, vsb);
        let t = self.table(polarity);
        let id = |vgs: f64| t.value(Quantity::Id, length, vsb, vds, vgs).map(|v| v * width).map_err(|e| e.to_string());
        let (mut low, mut high) = (0.0, 3.6);
        if id(high)? < current {
            return Err(format!(
                "{:?} L = {length} um W = {width} um cannot carry {:.3} uA at VDS = {vds:.2} V, VSB = {vsb:.2} V ({})",
                polarity,
                current * 1e6,
                self.point.label()
            ));
        }
        while high - low > VGS_TOLERANCE {
            let middle = 0.5 * (low + high);
            if id(middle)? < current { low = middle } else { high = middle }
        }
        Ok(0.5 * (low + high))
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
        passives::SHEET + passives::SHEET_SPREAD * self.point.res.sign()
    }

    // res_xhigh_po body and heads. The kit's model card carries tc1 and tc2,
    // but ngspice 45 applies neither to it (the same 157.7 kohm at -40, 25 and
    // 125 C), so the model holds the value over temperature as the simulator does.
    pub fn resistance(&self, w: f64, l: f64) -> f64 {
        passives::resistance(self.sheet(), w, l)
    }

    // body and heads with the kit's tc1 and tc2 about 25 C, when asked
    pub fn resistance_with(&self, model: ResistorModel, w: f64, l: f64) -> f64 {
        let flat = self.resistance(w, l);
        match model {
            ResistorModel::Flat => flat,
            ResistorModel::Kit => {
                let head = 2.0 * passives::head(w);
                let dt = self.point.temp as f64 - passives::TC_REFERENCE;
                let tc1 = passives::body_tc1(self.sheet());
                let body = (flat - head) * (1.0 + tc1 * dt + passives::BODY_TC2 * dt * dt);
                body + head * (1.0 + passives::HEAD_TC1 * dt + passives::HEAD_TC2 * dt * dt)
            }
        }
    }

    pub fn capacitance(&self, w: f64, l: f64) -> f64 {
        let per_area = match self.point.cap {
            Spread::High => passives::MIM_F_PER_UM2_HIGH,
            Spread::Low => passives::MIM_F_PER_UM2_LOW,
            Spread::Typical => passives::MIM_F_PER_UM2,
        };
        per_area * w * l
    }
}

// ----------------------------------------------------------------------------
// Devices of the network solver
// ----------------------------------------------------------------------------

// Junction capacitance of a finger's diffusion per um of width, scaled to the
// netlist's share of a strip. Reverse bias only lowers it, so the model errs
// towards a slower loop.
pub fn junction_per_um(polarity: Polarity) -> f64 {
    polarity.junction_per_finger() / 6.0 * crate::blocks::dac_buffer::DIFFUSION_SHARE
}

// The table's cgg and cgd are ngspice's intrinsic values and hold no overlap.
pub fn overlap_per_um(polarity: Polarity) -> f64 {
    polarity.overlap_per_um()
}

impl Devices for Env<'_> {
    fn operating(&self, polarity: Polarity, length: f64, width: f64, vgs: f64, vds: f64, vsb: f64) -> Result<Operating, String> {
        let all = self.table(polarity).all(length, vsb, vds, vgs).map_err(|e| e.to_string())?;
        let get = |q: Quantity| all[q.index()] * width;
        let cgg = get(Quantity::Cgg);
        let cgd = get(Quantity::Cgd).max(0.0);
        let junction = junction_per_um(polarity) * width;
        let overlap = overlap_per_um(polarity) * width;
        Ok(Operating {
            id: get(Quantity::Id),
            gm: get(Quantity::Gm),
            gds: get(Quantity::Gds),
            gmb: get(Quantity::Gmb),
            cgs: (cgg - cgd).max(0.0) + overlap,
            cgd: cgd + overlap,
            cdb: junction,
            csb: junction,
        })
    }
}

// length of a res_xhigh_po of width w for a value at the typical sheet
pub fn resistor_length(w: f64, ohms: f64) -> f64 {
    let body = (ohms - 2.0 * passives::head(w)).max(0.0);
    let l = body * passives::effective_width(w) / passives::SHEET + passives::LENGTH_LOSS;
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
            let env_point = Point::new("tt", 27, 3.3);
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
        let at = |res: Spread, temp: i32| resistance_at(&Point { res, ..Point::new("tt", temp, 3.3) }, 0.69, 50.0);
        let nominal = at(Spread::Typical, 25);
        assert!(at(Spread::High, 25) > 1.14 * nominal && at(Spread::Low, 25) < 0.86 * nominal);
        assert_eq!(at(Spread::Typical, 125), nominal);
        // 0.69 by 50 um gave 157.7 kohm in ngspice at tt, 25 C
        assert!((nominal - 157.7e3).abs() / 157.7e3 < 0.01, "{nominal}");
    }

    #[test]
    fn kit_temperature_coefficient_meets_its_formula() {
        // tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K and tc2 = 2.7e-6 /K2 about
        // 25 C give the body 1.1720 at -40 C and 0.7800 at 125 C
        let body = |temp: i32| {
            let env_point = Point::new("tt", temp, 3.3);
            let dummy = Table { device: String::new(), process: String::new(), temp: 0, width_um: 1.0, axes: Default::default(), data: Vec::new() };
            let env = Env { point: env_point, n: &dummy, p: &dummy };
            env.resistance_with(ResistorModel::Kit, 0.69, 500.0) / env.resistance_with(ResistorModel::Flat, 0.69, 500.0)
        };
        assert!((body(-40) - 1.1720).abs() < 0.001, "{}", body(-40));
        assert!((body(125) - 0.7800).abs() < 0.001, "{}", body(125));
        assert!((body(25) - 1.0).abs() < 1e-12);
    }

    // ------------------------------------------------------------------------
    // VGS search
    // ------------------------------------------------------------------------

    fn small_set(device: &str) -> TableSet {
        let path = Path::new("tests/cases/tables").join(format!("{device}_tt_27.tbl"));
        TableSet { tables: vec![Table::load(&path).unwrap()] }
    }

    #[test]
    fn vgs_search_carries_the_current() {
        let (nfet, pfet) = (small_set("nfet_g5v0d10v5"), small_set("pfet_g5v0d10v5"));
        let kit = Kit { nfet: &nfet, pfet: &pfet };
        let env = Env::new(&kit, Point::new("tt", 27, 3.3)).unwrap();
        for (polarity, length, vds, vsb) in [(Polarity::N, 0.65, 1.6, 0.0), (Polarity::N, 2.0, 1.65, 2.2), (Polarity::P, 0.5, 1.7, 0.0), (Polarity::P, 2.0, 1.0, 2.0)] {
            for current in [5e-9, 1e-6, 37.5e-6] {
                let vgs = env.vgs_for(polarity, length, 24.0, current, vds, vsb).unwrap();
                let carried = env.table(polarity).value(Quantity::Id, length, vsb, vds, vgs).unwrap() * 24.0;
                assert!((carried / current - 1.0).abs() < 1e-4, "{polarity:?} L {length}: {carried:e} A for {current:e} A");
            }
        }
    }

    #[test]
    fn vgs_search_fails_past_the_table() {
        let (nfet, pfet) = (small_set("nfet_g5v0d10v5"), small_set("pfet_g5v0d10v5"));
        let kit = Kit { nfet: &nfet, pfet: &pfet };
        let env = Env::new(&kit, Point::new("tt", 27, 3.3)).unwrap();
        let err = env.vgs_for(Polarity::N, 2.0, 6.0, 0.1, 1.6, 0.0).unwrap_err();
        assert!(err.contains("cannot carry 100000.000 uA"), "{err}");
        for length in [0.3, 2.5] {
            let err = env.vgs_for(Polarity::P, length, 6.0, 1e-6, 1.6, 0.0).unwrap_err();
            assert!(err.contains(&format!("L = {length} um is outside")), "{err}");
        }
    }
}
