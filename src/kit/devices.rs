// ----------------------------------------------------------------------------
// devices.rs       SKY130 thick-oxide MOS devices and corners
// ----------------------------------------------------------------------------

// devices the tables sweep, by their short names
pub const DEVICES: [&str; 2] = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"];

// process corners of the model library
pub const PROCESSES: [&str; 3] = ["tt", "ss", "ff"];

pub const TYPICAL: &str = "tt";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => "sky130_fd_pr__nfet_g5v0d10v5",
            Polarity::P => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }

    pub fn short_name(self) -> &'static str {
        match self {
            Polarity::N => DEVICES[0],
            Polarity::P => DEVICES[1],
        }
    }

    pub fn from_short_name(name: &str) -> Option<Polarity> {
        match name {
            "nfet_g5v0d10v5" => Some(Polarity::N),
            "pfet_g5v0d10v5" => Some(Polarity::P),
            _ => None,
        }
    }

    pub fn rail(self) -> &'static str {
        match self {
            Polarity::N => "VSS",
            Polarity::P => "VDD",
        }
    }

    // Pelgrom threshold coefficient, V um
    pub fn vth_coefficient(self) -> f64 {
        match self {
            Polarity::N => 8.2e-3,
            Polarity::P => 12.0e-3,
        }
    }

    // Junction capacitance of one 6 um finger's diffusion of 2.4 um2 and
    // 12.8 um of edge, read from an ngspice operating point at zero bias.
    pub fn junction_per_finger(self) -> f64 {
        match self {
            Polarity::N => 2.906e-15,
            Polarity::P => 3.34e-15,
        }
    }

    // Gate overlap capacitance to each diffusion per um of width: the kit's
    // cgdo and cgdl (nfet 0.2755 and 0.0449 fF/um, pfet 0.1942 and 0.0098 fF/um)
    pub fn overlap_per_um(self) -> f64 {
        match self {
            Polarity::N => 0.3204e-15,
            Polarity::P => 0.2040e-15,
        }
    }
}

// least drawn length of a thick-oxide gate, nm
pub const MIN_LENGTH_NM: i64 = 500;

// least drawn width of a thick-oxide finger, nm
pub const MIN_WIDTH_NM: i64 = 420;
