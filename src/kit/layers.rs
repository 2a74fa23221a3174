// ----------------------------------------------------------------------------
// layers.rs        SKY130 drawing layers and their GDS numbers
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Hvi,
    Hvntm,
    Nsdm,
    Psdm,
    Npc,
    Licon,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Rpm,
    Urpm,
    PolyRes,
    Boundary,
}

impl Layer {
    // GDS layer and datatype of the drawing
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Capm => (89, 44),
            Layer::Rpm => (86, 20),
            Layer::Urpm => (79, 20),
            Layer::PolyRes => (66, 13),
            Layer::Hvi => (75, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
            Layer::Hvntm => (125, 20),
            Layer::Boundary => (235, 4),
        }
    }

    // label and pin purposes of a routing layer
    pub fn label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li1 => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    pub fn pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li1 => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            Layer::Met4 => Some((71, 16)),
            _ => None,
        }
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }
}
