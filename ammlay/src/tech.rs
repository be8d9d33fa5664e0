//! SG13G2 layers and rules

use crate::geometry::Nm;
use std::fmt;

/// The only kit this crate draws for.
pub const KIT: &str = "ihp-sg13g2";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

// layer map of the kit (sg13g2.map)
pub const ACTIV: Layer = Layer { name: "Activ", number: 1, datatype: 0 };
pub const GATPOLY: Layer = Layer { name: "GatPoly", number: 5, datatype: 0 };
pub const CONT: Layer = Layer { name: "Cont", number: 6, datatype: 0 };
pub const METAL1: Layer = Layer { name: "Metal1", number: 8, datatype: 0 };
pub const METAL1_TEXT: Layer = Layer { name: "Metal1.text", number: 8, datatype: 25 };
pub const VIA1: Layer = Layer { name: "Via1", number: 19, datatype: 0 };
pub const METAL2: Layer = Layer { name: "Metal2", number: 10, datatype: 0 };
pub const VIA2: Layer = Layer { name: "Via2", number: 29, datatype: 0 };
pub const METAL3: Layer = Layer { name: "Metal3", number: 30, datatype: 0 };
pub const PSD: Layer = Layer { name: "pSD", number: 14, datatype: 0 };
pub const NWELL: Layer = Layer { name: "NWell", number: 31, datatype: 0 };
pub const THICKGATEOX: Layer = Layer { name: "ThickGateOx", number: 44, datatype: 0 };
pub const MIM: Layer = Layer { name: "MIM", number: 36, datatype: 0 };
pub const METAL4: Layer = Layer { name: "Metal4", number: 50, datatype: 0 };
pub const METAL5: Layer = Layer { name: "Metal5", number: 67, datatype: 0 };
pub const METAL5_TEXT: Layer = Layer { name: "Metal5.text", number: 67, datatype: 25 };
pub const TOPVIA1: Layer = Layer { name: "TopVia1", number: 125, datatype: 0 };
pub const TOPMETAL1: Layer = Layer { name: "TopMetal1", number: 126, datatype: 0 };
pub const TOPMETAL1_TEXT: Layer = Layer { name: "TopMetal1.text", number: 126, datatype: 25 };
pub const TOPMETAL2: Layer = Layer { name: "TopMetal2", number: 134, datatype: 0 };

pub const LAYERS: &[Layer] = &[
    ACTIV, GATPOLY, CONT, METAL1, METAL1_TEXT, VIA1, METAL2, VIA2, METAL3, PSD, NWELL, THICKGATEOX, MIM, METAL5, METAL5_TEXT, TOPVIA1, TOPMETAL1,
    TOPMETAL1_TEXT, METAL4, TOPMETAL2,
];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Width,
    Space,
    Enclosure,
    Extension,
    Area,
    MaxDistance,
    Maximum,
    Count,
    /// a parallel run of two lines
    Run,
}

/// A rule of the SG13G2 layout rules document by its name there, or a bound of a request with its source.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub section: &'static str,
    pub kind: Kind,
    /// nm, nm2 for an area, or a plain number for a count
    pub value: i64,
    pub text: &'static str,
}

macro_rules! rule {
    ($id:ident, $name:expr, $section:expr, $kind:ident, $value:expr, $text:expr) => {
        pub const $id: Rule = Rule {
            name: $name,
            section: $section,
            kind: Kind::$kind,
            value: $value,
            text: $text,
        };
    };
}

rule!(NW_C1, "NW.c1", "5.1 NWell", Enclosure, 620, "NWell enclosure of P+Activ inside ThickGateOx");
rule!(NW_E1, "NW.e1", "5.1 NWell", Enclosure, 620, "NWell enclosure of NWell tie inside ThickGateOx");
rule!(NW_F1, "NW.f1", "5.1 NWell", Space, 620, "NWell space to substrate tie in P+Activ inside ThickGateOx");
rule!(ACT_A, "Act.a", "5.5 Activ", Width, 150, "Activ width");
rule!(ACT_B, "Act.b", "5.5 Activ", Space, 210, "Activ space");
rule!(ACT_C, "Act.c", "5.5 Activ", Extension, 230, "Activ drain/source extension");
rule!(ACT_E, "Act.e", "5.5 Activ", Area, 150_000, "Activ enclosed area");
rule!(TGO_A, "TGO.a", "5.7 ThickGateOxide", Extension, 270, "ThickGateOx extension over Activ");
rule!(TGO_C, "TGO.c", "5.7 ThickGateOxide", Extension, 340, "ThickGateOx extension over GatPoly over Activ");
rule!(TGO_F, "TGO.f", "5.7 ThickGateOxide", Width, 860, "ThickGateOx width");
rule!(GAT_A3, "Gat.a3", "5.8 GatPoly", Width, 450, "GatPoly width for channel length of 3.3 V NFET");
rule!(GAT_A4, "Gat.a4", "5.8 GatPoly", Width, 400, "GatPoly width for channel length of 3.3 V PFET");
rule!(GAT_B, "Gat.b", "5.8 GatPoly", Space, 180, "GatPoly space");
rule!(GAT_C, "Gat.c", "5.8 GatPoly", Extension, 180, "GatPoly extension over Activ (end cap)");
rule!(GAT_D, "Gat.d", "5.8 GatPoly", Space, 70, "GatPoly space to Activ");
rule!(PSD_A, "pSD.a", "5.10 pSD", Width, 310, "pSD width");
rule!(PSD_B, "pSD.b", "5.10 pSD", Space, 310, "pSD space or notch");
rule!(PSD_C, "pSD.c", "5.10 pSD", Enclosure, 180, "pSD enclosure of P+Activ in NWell");
rule!(PSD_C1, "pSD.c1", "5.10 pSD", Enclosure, 30, "pSD enclosure of P+Activ in PWell");
rule!(PSD_D, "pSD.d", "5.10 pSD", Space, 180, "pSD space to unrelated N+Activ in PWell");
rule!(PSD_D1, "pSD.d1", "5.10 pSD", Space, 30, "pSD space to N+Activ in NWell");
rule!(PSD_I1, "pSD.i1", "5.10 pSD", Enclosure, 400, "pSD enclosure of PFET gate inside ThickGateOx");
rule!(PSD_J1, "pSD.j1", "5.10 pSD", Space, 400, "pSD space to NFET gate inside ThickGateOx");
rule!(PSD_L, "pSD.l", "5.10 pSD", Area, 250_000, "pSD enclosed area");
rule!(CNT_A, "Cnt.a", "5.14 Cont", Width, 160, "Cont width (exact)");
rule!(CNT_B, "Cnt.b", "5.14 Cont", Space, 180, "Cont space");
rule!(CNT_C, "Cnt.c", "5.14 Cont", Enclosure, 70, "Activ enclosure of Cont");
rule!(CNT_D, "Cnt.d", "5.14 Cont", Enclosure, 70, "GatPoly enclosure of Cont");
rule!(CNT_E, "Cnt.e", "5.14 Cont", Space, 140, "Cont on GatPoly space to Activ");
rule!(CNT_F, "Cnt.f", "5.14 Cont", Space, 110, "Cont on Activ space to GatPoly");
rule!(CNT_G1, "Cnt.g1", "5.14 Cont", Space, 90, "pSD space to Cont on nSD-Activ");
rule!(CNT_G2, "Cnt.g2", "5.14 Cont", Enclosure, 90, "pSD overlap of Cont on pSD-Activ");
rule!(M1_A, "M1.a", "5.16 Metal1", Width, 160, "Metal1 width");
rule!(M1_B, "M1.b", "5.16 Metal1", Space, 180, "Metal1 space");
rule!(M1_C1, "M1.c1", "5.16 Metal1", Enclosure, 50, "Metal1 endcap enclosure of Cont");
rule!(M1_D, "M1.d", "5.16 Metal1", Area, 90_000, "Metal1 area");
rule!(M1_E, "M1.e", "5.16 Metal1", Space, 220, "Metal1 space beside a line wider than 0.3 um over a run above 1 um");
rule!(M2_A, "M2.a", "5.17 Metaln", Width, 200, "Metal2 width");
rule!(M2_B, "M2.b", "5.17 Metaln", Space, 210, "Metal2 space or notch");
rule!(M2_C, "M2.c", "5.17 Metaln", Enclosure, 5, "Metal2 enclosure of Via1");
rule!(M2_C1, "M2.c1", "5.17 Metaln", Enclosure, 50, "Metal2 endcap enclosure of Via1");
rule!(M2_D, "M2.d", "5.17 Metaln", Area, 144_000, "Metal2 area");
rule!(M3_A, "M3.a", "5.17 Metaln", Width, 200, "Metal3 width");
rule!(M3_B, "M3.b", "5.17 Metaln", Space, 210, "Metal3 space or notch");
rule!(M3_C, "M3.c", "5.17 Metaln", Enclosure, 5, "Metal3 enclosure of Via2");
rule!(M3_C1, "M3.c1", "5.17 Metaln", Enclosure, 50, "Metal3 endcap enclosure of Via2");
rule!(M3_D, "M3.d", "5.17 Metaln", Area, 144_000, "Metal3 area");
rule!(V1_A, "V1.a", "5.19 Via1", Width, 190, "Via1 width (exact)");
rule!(V1_B, "V1.b", "5.19 Via1", Space, 220, "Via1 space");
rule!(V1_C, "V1.c", "5.19 Via1", Enclosure, 10, "Metal1 enclosure of Via1");
rule!(V1_C1, "V1.c1", "5.19 Via1", Enclosure, 50, "Metal1 endcap enclosure of Via1");
rule!(V2_A, "V2.a", "5.20 Vian", Width, 190, "Via2 width (exact)");
rule!(V2_B, "V2.b", "5.20 Vian", Space, 220, "Via2 space");
rule!(V2_C, "V2.c", "5.20 Vian", Enclosure, 5, "Metal2 enclosure of Via2");
rule!(V2_C1, "V2.c1", "5.20 Vian", Enclosure, 50, "Metal2 endcap enclosure of Via2");
rule!(M5_A, "M5.a", "5.17 Metaln", Width, 200, "Metal5 width");
rule!(M5_B, "M5.b", "5.17 Metaln", Space, 210, "Metal5 space or notch");
rule!(TV1_A, "TV1.a", "5.21 TopVia1", Width, 420, "TopVia1 width (exact)");
rule!(TV1_B, "TV1.b", "5.21 TopVia1", Space, 420, "TopVia1 space");
rule!(TV1_C, "TV1.c", "5.21 TopVia1", Enclosure, 100, "Metal5 enclosure of TopVia1");
rule!(TV1_D, "TV1.d", "5.21 TopVia1", Enclosure, 420, "TopMetal1 enclosure of TopVia1");
rule!(TM1_A, "TM1.a", "5.22 TopMetal1", Width, 1640, "TopMetal1 width");
rule!(TM1_B, "TM1.b", "5.22 TopMetal1", Space, 1640, "TopMetal1 space or notch");
rule!(MIM_A, "MIM.a", "6.11 MIM", Width, 1140, "MIM width");
rule!(MIM_B, "MIM.b", "6.11 MIM", Space, 600, "MIM space");
rule!(MIM_C, "MIM.c", "6.11 MIM", Enclosure, 600, "Metal5 enclosure of MIM");
rule!(MIM_D, "MIM.d", "6.11 MIM", Enclosure, 360, "MIM enclosure of TopVia1");
rule!(MIM_E, "MIM.e", "6.11 MIM", Space, 600, "TopMetal1 space to MIM");
rule!(MIM_F, "MIM.f", "6.11 MIM", Area, 1_300_000, "MIM area of one device");
rule!(MIM_G, "MIM.g", "6.11 MIM", Area, 5_625_000_000, "largest MIM area of one device");
rule!(MIM_GR, "MIM.gR", "6.11 MIM", Area, 174_800_000_000, "largest total MIM area of a chip (recommended)");
rule!(LU_A, "LU.a", "7.2.2 Additional Rules for Substrate and NWell Ties", MaxDistance, 20_000, "space from P+Activ in NWell to an NWell tie");
rule!(LU_B, "LU.b", "7.2.2 Additional Rules for Substrate and NWell Ties", MaxDistance, 20_000, "space from N+Activ in PWell to a substrate tie");
rule!(LU_D, "LU.d", "7.2.2 Additional Rules for Substrate and NWell Ties", MaxDistance, 6_000, "extension of tie Activ beyond Cont");

rule!(M1_E_W, "M1.e_w", "5.16 Metal1", Width, 300, "Metal1 width above which M1.e holds");
rule!(M1_E_CR, "M1.e_cr", "5.16 Metal1", Run, 1_000, "Metal1 run above which M1.e holds");
rule!(M1_F, "M1.f", "5.16 Metal1", Space, 600, "Metal1 space beside a line wider than M1.f_w over a run above M1.f_cr");
rule!(M1_F_W, "M1.f_w", "5.16 Metal1", Width, 10_000, "Metal1 width above which M1.f holds");
rule!(M1_F_CR, "M1.f_cr", "5.16 Metal1", Run, 10_000, "Metal1 run above which M1.f holds");
rule!(MN_E, "Mn.e", "5.17 Metaln", Space, 240, "Metal2 to Metal5 space beside a line wider than Mn.e_w over a run above Mn.e_cr");
rule!(MN_E_W, "Mn.e_w", "5.17 Metaln", Width, 390, "Metal2 to Metal5 width above which Mn.e holds");
rule!(MN_E_CR, "Mn.e_cr", "5.17 Metaln", Run, 1_000, "Metal2 to Metal5 run above which Mn.e holds");
rule!(MN_F, "Mn.f", "5.17 Metaln", Space, 600, "Metal2 to Metal5 space beside a line wider than Mn.f_w over a run above Mn.f_cr");
rule!(MN_F_W, "Mn.f_w", "5.17 Metaln", Width, 10_000, "Metal2 to Metal5 width above which Mn.f holds");
rule!(MN_F_CR, "Mn.f_cr", "5.17 Metaln", Run, 10_000, "Metal2 to Metal5 run above which Mn.f holds");
rule!(TM2_BR, "TM2.bR", "5.25 TopMetal2", Space, 5_000, "TopMetal2 space beside a line wider than TM2.bR_w over a run above TM2.bR_cr; a recommended rule in the kit, held here as a must");
rule!(TM2_BR_W, "TM2.bR_w", "5.25 TopMetal2", Width, 5_000, "TopMetal2 width above which TM2.bR holds");
rule!(TM2_BR_CR, "TM2.bR_cr", "5.25 TopMetal2", Run, 50_000, "TopMetal2 run above which TM2.bR holds");

pub const RULES: &[Rule] = &[
    NW_C1, NW_E1, NW_F1, ACT_A, ACT_B, ACT_C, ACT_E, TGO_A, TGO_C, TGO_F, GAT_A3, GAT_A4, GAT_B,
    GAT_C, GAT_D, PSD_A, PSD_B, PSD_C, PSD_C1, PSD_D, PSD_D1, PSD_I1, PSD_J1, PSD_L, CNT_A, CNT_B,
    CNT_C, CNT_D, CNT_E, CNT_F, CNT_G1, CNT_G2, M1_A, M1_B, M1_C1, M1_D, M1_E, M2_A, M2_B, M2_C, M2_C1, M2_D, M3_A,
    M3_B, M3_C, M3_C1, M3_D, V1_A, V1_B, V1_C, V1_C1, V2_A, V2_B, V2_C, V2_C1, M5_A, M5_B, TV1_A, TV1_B, TV1_C,
    TV1_D, TM1_A, TM1_B, MIM_A, MIM_B, MIM_C, MIM_D, MIM_E, MIM_F, MIM_G, MIM_GR, LU_A, LU_B, LU_D,
    M1_E_W, M1_E_CR, M1_F, M1_F_W, M1_F_CR, MN_E, MN_E_W, MN_E_CR, MN_F, MN_F_W, MN_F_CR, TM2_BR, TM2_BR_W,
    TM2_BR_CR,
];

// bound every request, so that no coordinate nears the 32-bit range of GDS
rule!(MAX_L, "L.max", "KLayout PyCell technology parameters of the kit (nmosHV_maxL, pmosHV_maxL)", Maximum, 10_000, "longest gate");
rule!(MAX_FINGERS, "NG.max", "KLayout PyCell technology parameters of the kit (nmosHV_maxNG, pmosHV_maxNG)", Count, 100, "most fingers of one device");
rule!(MAX_FINGER_WIDTH, "Wfinger.max", "7.2.2 Additional Rules for Substrate and NWell Ties", Maximum, 20_000, "widest finger, the tie reach of LU.a and LU.b");
rule!(MAX_WIDTH, "W.max", "ammlay", Maximum, 2_000_000, "widest device, NG.max fingers of Wfinger.max");
rule!(MAX_ROWS, "rows.max", "ammlay", Count, 256, "rows of one array");
rule!(MAX_COLUMNS, "columns.max", "ammlay", Count, 256, "columns of one array, for cells under 0.27 m wide");
rule!(MAX_COORDINATE, "xy.max", "GDSII Stream Format Manual, XY record", Maximum, 1_000_000_000, "largest coordinate, half the 32-bit range");

pub const LIMITS: &[Rule] = &[MAX_L, MAX_FINGERS, MAX_FINGER_WIDTH, MAX_WIDTH, MAX_ROWS, MAX_COLUMNS, MAX_COORDINATE];

/// Writes an integer scaled down by 10^places as an exact decimal without trailing zeros.
fn decimal(value: i64, places: u32) -> String {
    let scale = 10_i64.pow(places);
    let sign = if value < 0 { "-" } else { "" };
    let whole = value.unsigned_abs() / scale as u64;
    let fraction = value.unsigned_abs() % scale as u64;
    if fraction == 0 {
        return format!("{sign}{whole}");
    }
    let digits = format!("{fraction:0width$}", width = places as usize);
    format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
}

impl Rule {
    /// The value in um, in um2 for an area, or as a plain number for a count.
    pub fn number(&self) -> String {
        match self.kind {
            Kind::Area => decimal(self.value, 6),
            Kind::Count => decimal(self.value, 0),
            _ => decimal(self.value, 3),
        }
    }

    pub fn unit(&self) -> &'static str {
        match self.kind {
            Kind::Area => "um2",
            Kind::Count => "",
            _ => "um",
        }
    }

    /// The value with its unit, such as 0.09 um2.
    pub fn quantity(&self) -> String {
        format!("{} {}", self.number(), self.unit()).trim_end().to_string()
    }
}

/// The kit's thick-oxide MOS devices.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Device {
    HvNmos,
    HvPmos,
}

impl Device {
    pub fn parse(name: &str) -> Option<Device> {
        match name {
            "nmos" | "sg13_hv_nmos" => Some(Device::HvNmos),
            "pmos" | "sg13_hv_pmos" => Some(Device::HvPmos),
            _ => None,
        }
    }

    pub fn short_name(&self) -> &'static str {
        match self {
            Device::HvNmos => "nmos",
            Device::HvPmos => "pmos",
        }
    }

    pub fn model(&self) -> &'static str {
        match self {
            Device::HvNmos => "sg13_hv_nmos",
            Device::HvPmos => "sg13_hv_pmos",
        }
    }

    /// Shortest gate: Gat.a3 or Gat.a4.
    pub fn min_length(&self) -> Rule {
        match self {
            Device::HvNmos => GAT_A3,
            Device::HvPmos => GAT_A4,
        }
    }

    /// Narrowest finger, as the kit's device parameters give it (nmosHV_minW, pmosHV_minW).
    pub fn min_finger_width(&self) -> Nm {
        300
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct UnknownKit(pub String);

impl fmt::Display for UnknownKit {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "kit '{}' is not supported; ammlay draws for {KIT} only", self.0)
    }
}

pub fn check_kit(name: &str) -> Result<(), UnknownKit> {
    if name == KIT {
        Ok(())
    } else {
        Err(UnknownKit(name.to_string()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_other_kits() {
        assert!(check_kit("ihp-sg13g2").is_ok());
        assert_eq!(check_kit("nokit"), Err(UnknownKit("nokit".into())));
    }

    #[test]
    fn rule_names_are_unique_and_on_grid() {
        let all: Vec<&Rule> = RULES.iter().chain(LIMITS).collect();
        for (i, rule) in all.iter().enumerate() {
            for other in &all[i + 1..] {
                assert_ne!(rule.name, other.name);
            }
            if rule.kind != Kind::Area && rule.kind != Kind::Count {
                assert_eq!(rule.value % crate::geometry::GRID, 0, "{}", rule.name);
            }
        }
    }

    #[test]
    fn states_quantities_with_their_units() {
        assert_eq!(M1_D.quantity(), "0.09 um2");
        assert_eq!(M1_A.quantity(), "0.16 um");
        assert_eq!(LU_A.quantity(), "20 um");
        assert_eq!(MAX_FINGERS.quantity(), "100");
        assert_eq!(decimal(12_005, 3), "12.005");
        assert_eq!(decimal(-450, 3), "-0.45");
        assert_eq!(decimal(1_500_000, 6), "1.5");
        assert_eq!(decimal(5, 6), "0.000005");
    }

    #[test]
    fn keeps_the_largest_array_within_the_coordinate_bound() {
        // add NG.max gates of L.max, 0.34 um of contacted diffusion at each end and 0.38 um between gates
        let unit = 2 * 340 + MAX_FINGERS.value * MAX_L.value + (MAX_FINGERS.value - 1) * 380;

        // add two dummies, 0.4 um gaps, 0.26 um spines and the NWell's 0.62 um
        let slots = MAX_COLUMNS.value + 2;
        let width = slots * (unit + 400) + 2 * (260 + 400 + 620);
        assert!(width < MAX_COORDINATE.value / 3, "{width} nm");
        assert!(MAX_COORDINATE.value < i32::MAX as i64 / 2 + 1);
    }
}
