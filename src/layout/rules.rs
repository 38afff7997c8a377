// SG13G2 layers and rules

// Rule values are integer nanometres (areas in square nanometres), named as in
// the kit's SG13G2 Open Source Layout Rules and read from the KLayout deck's
// default technology file. A test compares each one with that file.

use serde::Serialize;

/// Drawing grid of the kit
pub const GRID: i64 = 5;

// Activ
pub const ACT_A: i64 = 150;
pub const ACT_B: i64 = 210;
pub const ACT_C: i64 = 230;

// GatPoly
pub const GAT_A1: i64 = 130;
pub const GAT_B: i64 = 180;
pub const GAT_C: i64 = 180;
pub const GAT_D: i64 = 70;
pub const GAT_E: i64 = 90_000;

// Cont
pub const CNT_A: i64 = 160;
pub const CNT_B: i64 = 180;
pub const CNT_C: i64 = 70;
pub const CNT_D: i64 = 70;
pub const CNT_E: i64 = 140;
pub const CNT_F: i64 = 110;
pub const CNT_G2: i64 = 90;

// pSD
pub const PSD_A: i64 = 310;
pub const PSD_C1: i64 = 30;
pub const PSD_D: i64 = 180;
pub const PSD_J: i64 = 300;

// Metal1
pub const M1_A: i64 = 160;
pub const M1_B: i64 = 180;
pub const M1_C1: i64 = 50;
pub const M1_D: i64 = 90_000;
pub const M1_E_WIDTH: i64 = 300;

// Via1
pub const V1_A: i64 = 190;
pub const V1_B: i64 = 220;
pub const V1_C: i64 = 10;
pub const V1_C1: i64 = 50;

// Metal2
pub const M2_A: i64 = 200;
pub const M2_B: i64 = 210;
pub const M2_C1: i64 = 50;
pub const M2_D: i64 = 144_000;
pub const M2_E_WIDTH: i64 = 390;

// Via2 to Via4, between Metal2 and Metal5 (Vn)
pub const VN_A: i64 = 190;
pub const VN_B: i64 = 220;
pub const VN_C: i64 = 5;
pub const VN_C1: i64 = 50;

// Metal3 to Metal5, as Metal2 (Mn)
pub const MN_A: i64 = 200;
pub const MN_B: i64 = 210;
pub const MN_C: i64 = 5;
pub const MN_C1: i64 = 50;
pub const MN_D: i64 = 144_000;
pub const MN_E: i64 = 240;
pub const MN_E_WIDTH: i64 = 390;

/// Drawn layers and their GDS numbers
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    /// Outline of a cell (the kit's prBoundary)
    Boundary,
}

/// Every layer, in GDS order of the stack
pub const LAYERS: [Layer; 14] = [
    Layer::Activ,
    Layer::GatPoly,
    Layer::Cont,
    Layer::PSd,
    Layer::Metal1,
    Layer::Via1,
    Layer::Metal2,
    Layer::Via2,
    Layer::Metal3,
    Layer::Via3,
    Layer::Metal4,
    Layer::Via4,
    Layer::Metal5,
    Layer::Boundary,
];

/// Metal layers from Metal1 upwards, and the via above each but the last
pub const METALS: [Layer; 5] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5];
pub const VIAS: [Layer; 4] = [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4];

/// What a shape on a layer is for
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

impl Layer {
    pub fn gds_layer(self) -> i16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::PSd => 14,
            Layer::Metal1 => 8,
            Layer::Via1 => 19,
            Layer::Metal2 => 10,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::Via3 => 49,
            Layer::Metal4 => 50,
            Layer::Via4 => 66,
            Layer::Metal5 => 67,
            Layer::Boundary => 189,
        }
    }

    pub fn gds_datatype(self, purpose: Purpose) -> i16 {
        if self == Layer::Boundary {
            return 4;
        }
        match purpose {
            Purpose::Drawing => 0,
            Purpose::Pin => 2,
            Purpose::Text => 25,
        }
    }

    /// Layer name in the kit's technology LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            Layer::Metal5 => Some("Metal5"),
            _ => None,
        }
    }

    pub fn from_gds(layer: i16) -> Option<Layer> {
        LAYERS.into_iter().find(|l| l.gds_layer() == layer)
    }

    /// Metal below and above a via
    pub fn via_metals(self) -> Option<(Layer, Layer)> {
        let k = VIAS.iter().position(|v| *v == self)?;
        Some((METALS[k], METALS[k + 1]))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_rules() -> serde_json::Value {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits' folder");
        let path = format!(
            "{root}/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
        );
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let json: serde_json::Value = serde_json::from_str(&text).expect("kit rule file is JSON");
        json["drc_rules"].clone()
    }

    #[test]
    fn rules_match_the_kit_deck() {
        let kit = kit_rules();
        let lengths = [
            ("grid", GRID),
            ("Act_a", ACT_A),
            ("Act_b", ACT_B),
            ("Act_c", ACT_C),
            ("Gat_a1", GAT_A1),
            ("Gat_b", GAT_B),
            ("Gat_c", GAT_C),
            ("Gat_d", GAT_D),
            ("Cnt_a", CNT_A),
            ("Cnt_b", CNT_B),
            ("Cnt_c", CNT_C),
            ("Cnt_d", CNT_D),
            ("Cnt_e", CNT_E),
            ("Cnt_f", CNT_F),
            ("Cnt_g2", CNT_G2),
            ("pSD_a", PSD_A),
            ("pSD_c1", PSD_C1),
            ("pSD_d", PSD_D),
            ("pSD_j", PSD_J),
            ("M1_a", M1_A),
            ("M1_b", M1_B),
            ("M1_c1", M1_C1),
            ("M1_e_w", M1_E_WIDTH),
            ("V1_a", V1_A),
            ("V1_b", V1_B),
            ("V1_c", V1_C),
            ("V1_c1", V1_C1),
            ("Mn_a", M2_A),
            ("Mn_b", M2_B),
            ("Mn_e_w", M2_E_WIDTH),
            ("Vn_a", VN_A),
            ("Vn_b", VN_B),
            ("Vn_c", VN_C),
            ("Vn_c1", VN_C1),
            ("Mn_a", MN_A),
            ("Mn_b", MN_B),
            ("Mn_c", MN_C),
            ("Mn_e", MN_E),
            ("Mn_e_w", MN_E_WIDTH),
        ];
        for (name, nm) in lengths {
            println!("rule {name}: {nm} nm");
            let um = kit[name].as_f64().unwrap_or_else(|| panic!("kit deck has no {name}"));
            assert_eq!((um * 1000.0).round() as i64, nm, "rule {name}");
        }
        let areas = [("Gat_e", GAT_E), ("M1_d", M1_D), ("Mn_d", M2_D), ("Mn_d", MN_D)];
        for (name, nm2) in areas {
            println!("rule {name}: {nm2} nm2");
            let um2 = kit[name].as_f64().unwrap_or_else(|| panic!("kit deck has no {name}"));
            assert_eq!((um2 * 1e6).round() as i64, nm2, "rule {name}");
        }
    }

    // Mn.c1 is written into the maximal deck's text, not the technology file
    #[test]
    fn metal_endcaps_match_the_maximal_deck() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits' folder");
        let path = format!("{root}/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        for (rule, nm) in [("M2.c1", M2_C1), ("M3.c1", MN_C1), ("M4.c1", MN_C1), ("M5.c1", MN_C1)] {
            let key = format!("output(\"{rule}\"");
            let line = text.lines().find(|l| l.contains(&key)).unwrap_or_else(|| panic!("deck states no {rule}"));
            let um: f64 = line.rsplit("= ").next().unwrap().trim_end_matches(|c| c == '"' || c == ')').parse().unwrap();
            println!("rule {rule}: {um} um");
            assert_eq!((um * 1000.0).round() as i64, nm, "rule {rule}");
        }
    }
}
