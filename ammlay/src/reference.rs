//! Expected netlists from the request alone

use crate::tech::Device;
use std::collections::{BTreeMap, BTreeSet};

/// What was asked for: never the placement.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArrayRequest {
    pub name: String,
    pub device: Device,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub rows: usize,
    pub columns: usize,
}

/// Subcircuit name of the device in the kit's ngspice model library.
pub fn kit_model(device: Device) -> &'static str {
    match device {
        Device::HvNmos => "sg13_hv_nmos",
        Device::HvPmos => "sg13_hv_pmos",
    }
}

/// Subcircuit name of the MIM capacitor in the kit's ngspice model library, whose first terminal is the top plate.
pub const KIT_CAPACITOR: &str = "cap_cmim";

fn bulk_net(device: Device) -> &'static str {
    match device {
        Device::HvNmos => "VSS",
        Device::HvPmos => "VDD",
    }
}

/// Writes nanometres as a SPICE length in micrometres, without trailing zeros (450 as 0.45u).
pub fn spice_length(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let digits = format!("{:04}", nm.unsigned_abs());
    let (whole, fraction) = digits.split_at(digits.len() - 3);
    let fraction = fraction.trim_end_matches('0');
    if fraction.is_empty() {
        format!("{sign}{whole}u")
    } else {
        format!("{sign}{whole}.{fraction}u")
    }
}

/// Writes the netlist that the request implies: every unit on nets of its own, a shorted dummy at each row end.
pub fn array_netlist(request: &ArrayRequest) -> String {
    let bulk = bulk_net(request.device);
    let size = format!(
        "{} w={} l={} ng={}",
        kit_model(request.device),
        spice_length(request.w),
        spice_length(request.l),
        request.fingers
    );

    // list the units row by row
    let mut ports = Vec::new();
    let mut devices = Vec::new();
    for r in 0..request.rows {
        devices.push(format!("XDL{r} {bulk} {bulk} {bulk} {bulk} {size}"));
        for c in 0..request.columns {
            devices.push(format!("XU{r}_{c} D_{r}_{c} G_{r}_{c} S_{r}_{c} {bulk} {size}"));
            ports.extend([format!("D_{r}_{c}"), format!("G_{r}_{c}"), format!("S_{r}_{c}")]);
        }
        devices.push(format!("XDR{r} {bulk} {bulk} {bulk} {bulk} {size}"));
    }
    ports.push(bulk.to_string());

    // wrap them in a subcircuit
    let mut text = format!("* {}: written by ammlay from the request alone\n", request.name);
    text += &format!(".subckt {} {}\n", request.name, ports.join(" "));
    for device in devices {
        text += &device;
        text += "\n";
    }
    text += &format!(".ends {}\n", request.name);
    text
}

/// Writes the tuning resistor that the request implies: XP to XN through one triode device gated by VC,
/// between two shorted dummies, with the ports in the order of its schematic.
pub fn resistor_netlist(name: &str, w: i64, l: i64, fingers: u32) -> String {
    let size = format!(
        "{} w={} l={} ng={}",
        kit_model(Device::HvNmos),
        spice_length(w),
        spice_length(l),
        fingers
    );
    let mut text = format!("* {name}: written by ammlay from the request alone\n");
    text += &format!(".subckt {name} XP XN VC VSS\n");
    text += &format!("XDL0 VSS VSS VSS VSS {size}\n");
    text += &format!("XRM XP VC XN VSS {size}\n");
    text += &format!("XDR0 VSS VSS VSS VSS {size}\n");
    text += &format!(".ends {name}\n");
    text
}

/// What was asked of a capacitor array: unit size and count, never the placement.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapacitorRequest {
    pub w: i64,
    pub l: i64,
    pub rows: usize,
    pub columns: usize,
}

fn capacitor_lines(request: &CapacitorRequest, top: &str, bottom: &str) -> Vec<String> {
    let size = format!("{KIT_CAPACITOR} w={} l={}", spice_length(request.w), spice_length(request.l));
    let mut lines = Vec::new();
    for r in 0..request.rows {
        for c in 0..request.columns {
            lines.push(format!("XC{r}_{c} {top} {bottom} {size}"));
        }
    }
    lines
}

fn wrap(name: &str, ports: &str, lines: &[String]) -> String {
    let mut text = format!("* {name}: written by ammlay from the request alone\n");
    text += &format!(".subckt {name} {ports}\n");
    for line in lines {
        text += line;
        text += "\n";
    }
    text += &format!(".ends {name}\n");
    text
}

/// Writes the capacitor array that the request implies: every unit between TOP and BOT, top plate first.
pub fn capacitor_netlist(name: &str, request: &CapacitorRequest) -> String {
    wrap(name, "TOP BOT", &capacitor_lines(request, "TOP", "BOT"))
}

/// Writes the pole core that the request implies: the tuning resistor between its dummies, and the
/// capacitor array with its top plate on ZN and its bottom plate on IN.
pub fn pole_core_netlist(name: &str, resistor: (i64, i64, u32), capacitor: &CapacitorRequest) -> String {
    let (w, l, fingers) = resistor;
    let size = format!("{} w={} l={} ng={}", kit_model(Device::HvNmos), spice_length(w), spice_length(l), fingers);
    let mut lines = vec![
        format!("XDL0 VSS VSS VSS VSS {size}"),
        format!("XRM XP VC XN VSS {size}"),
        format!("XDR0 VSS VSS VSS VSS {size}"),
    ];
    lines.extend(capacitor_lines(capacitor, "ZN", "IN"));
    wrap(name, "IN ZN XP XN VC VSS", &lines)
}

/// What was asked of a cascoded mirror: device, the mirror and cascode unit sizes, ratio list and the count of
/// groups, never the placement.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MirrorRequest {
    pub name: String,
    pub device: Device,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub cascode_w: i64,
    pub cascode_l: i64,
    pub cascode_fingers: u32,
    pub ratios: Vec<u32>,
    pub rows: usize,
    pub columns: usize,
}

/// Writes the mirror that the request implies: in every group, each unit of each output as a mirror device from its
/// own stack net to the rail with its gate on IREF, under a cascode from OUTk (IREF for the reference) with its gate
/// on VCASC, and a shorted dummy at both ends of every mirror row and every cascode row, each of its row's size.
pub fn mirror_netlist(request: &MirrorRequest) -> String {
    let rail = bulk_net(request.device);
    let sized = |w: i64, l: i64, fingers: u32| {
        format!("{} w={} l={} ng={}", kit_model(request.device), spice_length(w), spice_length(l), fingers)
    };
    let size = sized(request.w, request.l, request.fingers);
    let cascode_size = sized(request.cascode_w, request.cascode_l, request.cascode_fingers);
    let output = |k: usize| if k == 0 { "IREF".to_string() } else { format!("OUT{k}") };
    let mut lines = Vec::new();

    // two rows of units for each row of groups, each with its two dummies
    for row in 0..2 * request.rows {
        let size = if row % 2 == 1 { &cascode_size } else { &size };
        lines.push(format!("XDL{row} {rail} {rail} {rail} {rail} {size}"));
        lines.push(format!("XDR{row} {rail} {rail} {rail} {rail} {size}"));
    }

    // every stack of every group
    for group in 0..request.rows * request.columns {
        for (k, &count) in request.ratios.iter().enumerate() {
            for unit in 0..count {
                let middle = if k == 0 { format!("NR_{group}_{unit}") } else { format!("N{k}_{group}_{unit}") };
                lines.push(format!("XM{k}_{group}_{unit} {middle} IREF {rail} {rail} {size}"));
                lines.push(format!("XK{k}_{group}_{unit} {} VCASC {middle} {rail} {cascode_size}", output(k)));
            }
        }
    }

    let mut ports: Vec<String> = (0..request.ratios.len()).map(output).collect();
    ports.extend(["VCASC".to_string(), rail.to_string()]);
    wrap(&request.name, &ports.join(" "), &lines)
}

/// What was asked of a DD pair: unit size and the rows and columns of groups, never the placement.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DdPairRequest {
    pub name: String,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub rows: usize,
    pub columns: usize,
}

/// Writes the DD pair that the request implies: in every group two halves of each of the six devices, each pair on
/// its own tail, the positive drains on DP and the negative on DN, and the dummies of a frame one unit wide around
/// the groups, two rows of six units for each row of groups.
pub fn ddpair_netlist(request: &DdPairRequest) -> String {
    let size = format!(
        "{} w={} l={} ng={}",
        kit_model(Device::HvNmos),
        spice_length(request.w),
        spice_length(request.l),
        request.fingers
    );
    let mut lines = Vec::new();

    // the frame: whole rows of dummies at the bottom and top, and the two ends of every row between
    let places = 6 * request.columns + 2;
    let rows = 2 * request.rows + 2;
    for row in [0, rows - 1] {
        for place in 0..places {
            lines.push(format!("XDF{row}_{place} VSS VSS VSS VSS {size}"));
        }
    }
    for row in 1..rows - 1 {
        lines.push(format!("XDL{row} VSS VSS VSS VSS {size}"));
        lines.push(format!("XDR{row} VSS VSS VSS VSS {size}"));
    }

    // both halves of every device of every group
    for group in 0..request.rows * request.columns {
        for pair in 1..=3 {
            for side in ["P", "N"] {
                for half in ["A", "B"] {
                    lines.push(format!("X{pair}{side}_{group}_{half} D{side} G{pair}{side} S{pair} VSS {size}"));
                }
            }
        }
    }
    wrap(&request.name, "G1P G1N G2P G2N G3P G3N DP DN S1 S2 S3 VSS", &lines)
}

/// One subcircuit as the comparison sees it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Reading {
    pub name: String,
    pub ports: Vec<String>,
    /// device lines without their instance names, with how often each occurs
    pub devices: BTreeMap<String, usize>,
}

fn is_length(text: &str) -> bool {
    let Some(number) = text.strip_suffix('u') else { return false };
    let (whole, fraction) = number.split_once('.').unwrap_or((number, ""));
    let digits = |part: &str| part.chars().all(|c| c.is_ascii_digit());
    !whole.is_empty() && digits(whole) && digits(fraction) && !fraction.ends_with('0') && (fraction.len() <= 3)
}

fn is_count(text: &str) -> bool {
    !text.is_empty() && !text.starts_with('0') && text.chars().all(|c| c.is_ascii_digit())
}

/// Reads a netlist of one subcircuit of kit devices, each MOS as `X.. d g s b model w=..u l=..u ng=..`
/// and each capacitor as `X.. top bottom cap_cmim w=..u l=..u`.
pub fn read(text: &str) -> Result<Reading, String> {
    let mut reading: Option<Reading> = None;
    let mut instances = BTreeSet::new();
    let mut ended = false;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let at = |problem: &str| format!("line {}: {problem}: '{raw}'", index + 1);
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if ended {
            return Err(at("text after .ends"));
        }
        let words: Vec<&str> = line.split_whitespace().collect();

        // open the subcircuit
        let Some(current) = reading.as_mut() else {
            if words[0] != ".subckt" || words.len() < 2 {
                return Err(at("expected .subckt NAME PORTS"));
            }
            let ports = words[2..].iter().map(|port| port.to_string()).collect();
            reading = Some(Reading { name: words[1].to_string(), ports, devices: BTreeMap::new() });
            continue;
        };

        // close it under its own name
        if words[0] == ".ends" {
            if words.len() > 2 || words.get(1).is_some_and(|name| *name != current.name) {
                return Err(at(&format!(".ends does not close {}", current.name)));
            }
            ended = true;
            continue;
        }

        // read a MOS device or a capacitor
        let capacitor = words.len() == 6 && words[3] == KIT_CAPACITOR;
        if !words[0].starts_with('X') || !(words.len() == 9 || capacitor) {
            return Err(at("expected a device X.. D G S B MODEL w=.. l=.. ng=.. or X.. TOP BOTTOM cap_cmim w=.. l=.."));
        }
        if !instances.insert(words[0]) {
            return Err(at(&format!("{} appears twice", words[0])));
        }
        let parameters = if capacitor { &words[4..] } else { &words[6..] };
        for (word, key) in parameters.iter().zip(["w", "l", "ng"]) {
            let value = word
                .strip_prefix(key)
                .and_then(|rest| rest.strip_prefix('='))
                .ok_or_else(|| at(&format!("expected {key}= in place of {word}")))?;
            let good = if key == "ng" { is_count(value) } else { is_length(value) };
            if !good {
                return Err(at(&format!("{word} is not written as the netlister writes it")));
            }
        }
        *current.devices.entry(words[1..].join(" ")).or_insert(0) += 1;
    }
    match (reading, ended) {
        (Some(reading), true) => Ok(reading),
        (Some(reading), false) => Err(format!("subcircuit {} has no .ends", reading.name)),
        (None, _) => Err("no .subckt found".into()),
    }
}

/// Compares the netlister's output with the request's netlist: exact on name and port order, devices in any order.
pub fn compare(placed: &str, expected: &str) -> Result<(), Vec<String>> {
    let placed = read(placed).map_err(|e| vec![format!("placement netlist: {e}")])?;
    let expected = read(expected).map_err(|e| vec![format!("request netlist: {e}")])?;
    let mut differences = Vec::new();
    if placed.name != expected.name {
        differences.push(format!("subcircuit {} against {}", placed.name, expected.name));
    }
    if placed.ports != expected.ports {
        differences.push(format!("ports {} against {}", placed.ports.join(" "), expected.ports.join(" ")));
    }

    // count each device line on both sides
    let lines: BTreeSet<&String> = placed.devices.keys().chain(expected.devices.keys()).collect();
    for line in lines {
        let in_placement = placed.devices.get(line).copied().unwrap_or(0);
        let in_request = expected.devices.get(line).copied().unwrap_or(0);
        if in_placement > in_request {
            differences.push(format!("{}x only in the placement: {line}", in_placement - in_request));
        } else if in_request > in_placement {
            differences.push(format!("{}x only in the request: {line}", in_request - in_placement));
        }
    }
    if differences.is_empty() {
        Ok(())
    } else {
        Err(differences)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist;
    use crate::placement::{Cell, Role, Value};
    use crate::primitives::unit_mos::UnitMos;
    use crate::tiler::MosArray;

    fn request(device: Device, rows: usize, columns: usize) -> ArrayRequest {
        ArrayRequest { name: "probe".into(), device, w: 2000, l: 500, fingers: 2, rows, columns }
    }

    fn placed(device: Device, rows: usize, columns: usize) -> Cell {
        let unit = UnitMos::new(device, 2000, 500, 2).unwrap();
        MosArray::new(unit, rows, columns).unwrap().build("probe").unwrap()
    }

    const NMOS_1X1: &str = "* probe
.subckt probe D_0_0 G_0_0 S_0_0 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU0_0 D_0_0 G_0_0 S_0_0 VSS sg13_hv_nmos w=2u l=0.5u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
.ends probe
";

    const MIM_1X2: &str = "* probe
.subckt probe TOP BOT
XC0_0 TOP BOT cap_cmim w=10u l=20.36u
XC0_1 TOP BOT cap_cmim w=10u l=20.36u
.ends probe
";

    fn mim_request(rows: usize, columns: usize) -> CapacitorRequest {
        CapacitorRequest { w: 10_000, l: 20_360, rows, columns }
    }

    #[test]
    fn writes_a_hand_written_capacitor_netlist() {
        let written = capacitor_netlist("probe", &mim_request(1, 2));
        println!("{written}");
        assert_eq!(written.lines().skip(1).collect::<Vec<_>>(), MIM_1X2.lines().skip(1).collect::<Vec<_>>());
        assert_eq!(compare(&written, MIM_1X2), Ok(()));
    }

    #[test]
    fn holds_a_placed_capacitor_array_to_its_request() {
        use crate::primitives::mim::{MimArray, MimUnit};
        let unit = MimUnit::new(10_000, 20_360).unwrap();
        for (rows, columns) in [(1, 1), (2, 3), (4, 4)] {
            let cell = MimArray::new(unit, rows, columns).unwrap().build("probe", "TOP", "BOT");
            println!("probe {rows}x{columns}");
            assert_eq!(compare(&netlist::write(&cell), &capacitor_netlist("probe", &mim_request(rows, columns))), Ok(()));
        }

        // find a missing unit, swapped plates and a changed size
        let cell = MimArray::new(unit, 1, 2).unwrap().build("probe", "TOP", "BOT");
        let mut short = cell.clone();
        short.devices.pop();
        assert_eq!(compare(&netlist::write(&short), MIM_1X2).unwrap_err(), ["1x only in the request: TOP BOT cap_cmim w=10u l=20.36u"]);
        let mut swapped = cell.clone();
        swapped.devices[1].terminals.reverse();
        assert_eq!(compare(&netlist::write(&swapped), MIM_1X2).unwrap_err().len(), 2);
        let mut wider = cell.clone();
        *wider.devices[0].param_mut("w").unwrap() = Value::Length(10_005);
        assert_eq!(compare(&netlist::write(&wider), MIM_1X2).unwrap_err().len(), 2);
        assert!(compare(&netlist::write(&cell), &capacitor_netlist("probe", &mim_request(2, 1))).is_ok());
        assert!(compare(&netlist::write(&cell), &capacitor_netlist("probe", &mim_request(1, 3))).is_err());
    }

    #[test]
    fn writes_the_pole_core_from_its_request() {
        let written = pole_core_netlist("pole_core", (11_000, 2_000, 2), &mim_request(1, 2));
        println!("{written}");
        let expected = "* pole_core
.subckt pole_core IN ZN XP XN VC VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=11u l=2u ng=2
XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=11u l=2u ng=2
XC0_0 ZN IN cap_cmim w=10u l=20.36u
XC0_1 ZN IN cap_cmim w=10u l=20.36u
.ends pole_core
";
        assert_eq!(written.lines().skip(1).collect::<Vec<_>>(), expected.lines().skip(1).collect::<Vec<_>>());
    }

    const DDPAIR_1X1_DEVICES: [&str; 6] = [
        "DP G1P S1 VSS",
        "DN G1N S1 VSS",
        "DP G2P S2 VSS",
        "DN G2N S2 VSS",
        "DP G3P S3 VSS",
        "DN G3N S3 VSS",
    ];

    #[test]
    fn writes_the_ddpair_from_its_request() {
        let request = DdPairRequest { name: "probe".into(), w: 2000, l: 500, fingers: 2, rows: 1, columns: 1 };
        let written = ddpair_netlist(&request);
        println!("{written}");
        let reading = read(&written).unwrap();
        assert_eq!(reading.ports, ["G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "DP", "DN", "S1", "S2", "S3", "VSS"]);

        // two halves of each device and 8 + 2 + 2 + 8 dummies
        let size = "sg13_hv_nmos w=2u l=0.5u ng=2";
        let mut expected = BTreeMap::new();
        for nets in DDPAIR_1X1_DEVICES {
            expected.insert(format!("{nets} {size}"), 2);
        }
        expected.insert(format!("VSS VSS VSS VSS {size}"), 20);
        assert_eq!(reading.devices, expected);

        // grow with the groups: 12 halves each, and a frame of 2 (6C + 2) + 4R dummies
        let large = read(&ddpair_netlist(&DdPairRequest { rows: 3, columns: 2, ..request.clone() })).unwrap();
        assert_eq!(large.devices[&format!("DN G2N S2 VSS {size}")], 12);
        assert_eq!(large.devices[&format!("VSS VSS VSS VSS {size}")], 2 * 14 + 4 * 3);
    }

    #[test]
    fn holds_a_placed_ddpair_to_its_request_and_finds_a_wrong_gate() {
        use crate::primitives::ddpair::DdPair;
        let unit = UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap();
        for (rows, columns) in [(1, 1), (2, 3), (4, 4)] {
            let cell = DdPair { unit, rows, columns }.build("probe").unwrap();
            let request = DdPairRequest { name: "probe".into(), w: 2000, l: 500, fingers: 2, rows, columns };
            println!("probe {rows}x{columns}");
            assert_eq!(compare(&netlist::write(&cell), &ddpair_netlist(&request)), Ok(()));
        }

        // give one half of 2P the gate of 2N
        let mut cell = DdPair { unit, rows: 1, columns: 1 }.build("probe").unwrap();
        let request = DdPairRequest { name: "probe".into(), w: 2000, l: 500, fingers: 2, rows: 1, columns: 1 };
        let half = cell.devices.iter_mut().find(|d| d.net("g") == Some("G2P")).unwrap();
        *half.net_mut("g").unwrap() = "G2N".into();
        let error = compare(&netlist::write(&cell), &ddpair_netlist(&request)).unwrap_err();
        println!("{error:?}");
        assert_eq!(error.len(), 2, "{error:?}");
        assert!(error.iter().any(|e| e.contains("only in the placement: DP G2N S2 VSS")), "{error:?}");

        // a request of another count of groups differs
        let other = DdPairRequest { columns: 2, ..request };
        let cell = DdPair { unit, rows: 1, columns: 1 }.build("probe").unwrap();
        assert!(compare(&netlist::write(&cell), &ddpair_netlist(&other)).is_err());
    }

    #[test]
    fn refuses_garbled_capacitor_lines() {
        for (from, to) in [
            ("cap_cmim w=10u l=20.36u\nXC0_1", "cap_cmim w=10u\nXC0_1"),
            ("cap_cmim w=10u l=20.36u\nXC0_1", "cap_cmim l=20.36u w=10u\nXC0_1"),
            ("cap_cmim w=10u l=20.36u\nXC0_1", "cap_cmim w=10u l=20.360u\nXC0_1"),
            ("cap_cmim w=10u l=20.36u\nXC0_1", "cap_rfcmim w=10u l=20.36u\nXC0_1"),
            ("XC0_1 TOP BOT", "XC0_0 TOP BOT"),
            ("XC0_1 TOP BOT", "XC0_1 TOP BOT VSS"),
        ] {
            let garbled = MIM_1X2.replacen(from, to, 1);
            assert_ne!(garbled, MIM_1X2, "{from}");
            println!("garbled: {to:?}");
            assert!(read(&garbled).is_err(), "{to}");
        }
    }

    #[test]
    fn writes_the_cascode_at_its_own_size() {
        let request = MirrorRequest {
            name: "probe".into(),
            device: Device::HvNmos,
            w: 4_000,
            l: 2_000,
            fingers: 2,
            cascode_w: 2_000,
            cascode_l: 500,
            cascode_fingers: 4,
            ratios: vec![1, 2],
            rows: 1,
            columns: 1,
        };
        let written = mirror_netlist(&request);
        println!("{written}");
        let expected = "* probe
.subckt probe IREF OUT1 VCASC VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=4
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=4
XM0_0_0 NR_0_0 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XK0_0_0 IREF VCASC NR_0_0 VSS sg13_hv_nmos w=2u l=0.5u ng=4
XM1_0_0 N1_0_0 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XK1_0_0 OUT1 VCASC N1_0_0 VSS sg13_hv_nmos w=2u l=0.5u ng=4
XM1_0_1 N1_0_1 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XK1_0_1 OUT1 VCASC N1_0_1 VSS sg13_hv_nmos w=2u l=0.5u ng=4
.ends probe
";
        assert_eq!(written.lines().skip(1).collect::<Vec<_>>(), expected.lines().skip(1).collect::<Vec<_>>());

        // find the three cascodes and the two dummies at the mirror's size
        let equal = MirrorRequest { cascode_w: 4_000, cascode_l: 2_000, cascode_fingers: 2, ..request };
        let error = compare(&mirror_netlist(&equal), expected).unwrap_err();
        assert_eq!(error.len(), 8, "{error:?}");
        assert!(error.iter().all(|line| line.contains("VCASC") || line.contains("VSS VSS VSS VSS")), "{error:?}");
    }

    #[test]
    fn writes_lengths_in_micrometres() {
        for (nm, text) in [(2000, "2u"), (450, "0.45u"), (455, "0.455u"), (300, "0.3u"), (12_005, "12.005u")] {
            assert_eq!(spice_length(nm), text);
        }
        assert_eq!(spice_length(5), "0.005u");
        assert_eq!(spice_length(10_000), "10u");
        assert_eq!(spice_length(2_000_000), "2000u");
    }

    #[test]
    fn writes_the_kit_model_names() {
        assert_eq!(kit_model(Device::HvNmos), "sg13_hv_nmos");
        assert_eq!(kit_model(Device::HvPmos), "sg13_hv_pmos");
    }

    #[test]
    fn writes_a_hand_written_netlist() {
        let written = array_netlist(&request(Device::HvNmos, 1, 1));
        assert_eq!(written.lines().skip(1).collect::<Vec<_>>(), NMOS_1X1.lines().skip(1).collect::<Vec<_>>());
    }

    #[test]
    fn agrees_with_the_tiler_at_every_size() {
        for device in [Device::HvNmos, Device::HvPmos] {
            for rows in 1..=4 {
                for columns in 1..=4 {
                    let cell = placed(device, rows, columns);
                    let expected = array_netlist(&request(device, rows, columns));
                    assert_eq!(compare(&netlist::write(&cell), &expected), Ok(()), "{device:?} {rows}x{columns}");
                }
            }
        }
    }

    const RESISTOR: &str = "* tuning_resistor
.subckt tuning_resistor XP XN VC VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=11u l=2u ng=2
XRM XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=11u l=2u ng=2
.ends tuning_resistor
";

    #[test]
    fn writes_a_hand_written_resistor_netlist() {
        let written = resistor_netlist("tuning_resistor", 11_000, 2_000, 2);
        assert_eq!(written.lines().skip(1).collect::<Vec<_>>(), RESISTOR.lines().skip(1).collect::<Vec<_>>());
    }

    #[test]
    fn finds_a_resistor_with_exchanged_terminals() {
        let sizes = crate::sizes::Sizes {
            tuning_resistor: UnitMos::new(Device::HvNmos, 11_000, 2_000, 2).unwrap(),
            capacitor_af: 10_000_000,
            capacitor_array: None,
        };
        let mut cell = crate::tuning_resistor::build(&sizes).unwrap();
        assert_eq!(compare(&netlist::write(&cell), RESISTOR), Ok(()));
        let unit = cell.devices.iter_mut().find(|d| d.net("d") == Some("XP")).unwrap();
        unit.terminals.swap(0, 1);
        let error = compare(&netlist::write(&cell), RESISTOR).unwrap_err();
        assert_eq!(error.len(), 2, "{error:?}");
        cell.ports.swap(0, 1);
        assert!(compare(&netlist::write(&cell), RESISTOR).unwrap_err().iter().any(|e| e.starts_with("ports")));
    }

    #[test]
    fn ignores_the_order_of_device_lines() {
        let lines: Vec<&str> = NMOS_1X1.lines().collect();
        let reordered = [lines[0], lines[1], lines[4], lines[2], lines[3], lines[5]].join("\n");
        assert_eq!(compare(&reordered, NMOS_1X1), Ok(()));
        assert_eq!(compare(NMOS_1X1, &reordered), Ok(()));
    }

    #[test]
    fn finds_a_unit_turned_into_a_dummy() {
        let mut cell = placed(Device::HvNmos, 2, 3);
        let victim = cell.devices.iter_mut().find(|d| d.name == "U1_2").unwrap();
        for terminal in &mut victim.terminals[..3] {
            terminal.net = "VSS".into();
        }
        cell.instances.iter_mut().find(|i| i.name == "U1_2").unwrap().role = Role::Dummy;
        let error = compare(&netlist::write(&cell), &array_netlist(&request(Device::HvNmos, 2, 3))).unwrap_err();
        assert_eq!(error.len(), 2, "{error:?}");
        assert!(error[0].contains("D_1_2 G_1_2 S_1_2") || error[1].contains("D_1_2 G_1_2 S_1_2"), "{error:?}");
    }

    #[test]
    fn finds_exchanged_gate_nets() {
        let mut cell = placed(Device::HvPmos, 2, 2);
        let first = cell.devices.iter().position(|d| d.name == "U0_0").unwrap();
        let last = cell.devices.iter().position(|d| d.name == "U1_1").unwrap();
        let gate = cell.devices[first].net("g").unwrap().to_string();
        *cell.devices[first].net_mut("g").unwrap() = cell.devices[last].net("g").unwrap().to_string();
        *cell.devices[last].net_mut("g").unwrap() = gate;
        let error = compare(&netlist::write(&cell), &array_netlist(&request(Device::HvPmos, 2, 2))).unwrap_err();
        assert_eq!(error.len(), 4, "{error:?}");
    }

    #[test]
    fn finds_a_wrong_size() {
        let text = netlist::write(&placed(Device::HvNmos, 1, 1));
        for (field, value) in [("l", 505), ("w", 1995)] {
            let mut other = request(Device::HvNmos, 1, 1);
            match field {
                "l" => other.l = value,
                _ => other.w = value,
            }
            assert_eq!(compare(&text, &array_netlist(&other)).unwrap_err().len(), 4, "{field}");
        }
        let mut fewer = request(Device::HvNmos, 1, 1);
        fewer.fingers = 1;
        assert!(compare(&text, &array_netlist(&fewer)).is_err());
    }

    #[test]
    fn finds_a_misspelt_model_in_the_netlister() {
        let text = netlist::write(&placed(Device::HvNmos, 1, 2));
        let expected = array_netlist(&request(Device::HvNmos, 1, 2));
        for wrong in ["sg13_hv_nmso", "sg13_lv_nmos", "SG13_HV_NMOS", "sg13_hv_pmos"] {
            let error = compare(&text.replace("sg13_hv_nmos", wrong), &expected).unwrap_err();
            assert_eq!(error.len(), 6, "{wrong}: {error:?}");
        }
    }

    #[test]
    fn finds_formatting_faults() {
        let text = netlist::write(&placed(Device::HvNmos, 1, 1));
        let expected = array_netlist(&request(Device::HvNmos, 1, 1));
        for (good, bad) in [("w=2u", "w=2"), ("w=2u", "w=2.0u"), ("w=2u", "w=2e-6"), ("l=0.5u", "l=0.50u"), ("ng=2", "ng=2.0")] {
            let error = read(&text.replace(good, bad)).unwrap_err();
            assert!(error.contains("not written as the netlister writes it"), "{bad}: {error}");
            assert!(compare(&text.replace(good, bad), &expected).is_err(), "{bad}");
        }
        let short = UnitMos::new(Device::HvNmos, 2000, 450, 2).unwrap();
        let text = netlist::write(&MosArray::new(short, 1, 1).unwrap().build("probe").unwrap());
        let expected = array_netlist(&ArrayRequest { l: 450, ..request(Device::HvNmos, 1, 1) });
        assert_eq!(compare(&text, &expected), Ok(()));
        assert!(compare(&text.replace("l=0.45u", "l=0.4u"), &expected).is_err());
        assert!(compare(&text.replace("l=0.45u", "l=0.045u"), &expected).is_err());
    }

    #[test]
    fn holds_the_name_and_port_order_exactly() {
        let renamed = NMOS_1X1.replace("probe", "other");
        assert_eq!(compare(&renamed, NMOS_1X1).unwrap_err().len(), 1);
        let swapped = NMOS_1X1.replace(".subckt probe D_0_0 G_0_0", ".subckt probe G_0_0 D_0_0");
        assert_eq!(compare(&swapped, NMOS_1X1).unwrap_err().len(), 1);
        assert_eq!(compare(NMOS_1X1, &swapped).unwrap_err().len(), 1);
        let short = NMOS_1X1.replace(" VSS\nXDL0", "\nXDL0");
        assert!(compare(&short, NMOS_1X1).is_err());
    }

    #[test]
    fn fails_on_garbled_or_missing_input() {
        let expected = NMOS_1X1;
        for garbled in [
            "",
            "* only a title\n",
            "garbage\n",
            ".subckt\n.ends\n",
            ".subckt probe D_0_0 G_0_0 S_0_0 VSS\n",
            "XU0_0 D_0_0 G_0_0 S_0_0 VSS sg13_hv_nmos w=2u l=0.5u ng=2\n",
        ] {
            assert!(read(garbled).is_err(), "{garbled:?}");
            assert!(compare(garbled, expected).is_err(), "{garbled:?}");
            assert!(compare(expected, garbled).is_err(), "{garbled:?}");
        }
        let unterminated = expected.replace(".ends probe\n", "");
        assert_eq!(read(&unterminated).unwrap_err(), "subcircuit probe has no .ends");
        for (from, to) in [
            ("XU0_0 D_0_0", "XU0_0 D_0_0 extra"),
            ("XU0_0 D_0_0", "RU0_0 D_0_0"),
            ("XU0_0", "XDL0"),
            ("ng=2\nXDR0", "ng=2\n+ m=1\nXDR0"),
            ("w=2u l=0.5u ng=2\nXU0_0", "l=0.5u w=2u ng=2\nXU0_0"),
            ("w=2u l=0.5u ng=2\nXU0_0", "w=2u l=0.5u nf=2\nXU0_0"),
            (".ends probe", ".ends other"),
            (".ends probe", ".ends probe\nXDR1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2"),
            (".ends probe\n", ".ends probe\n.subckt again\n.ends again\n"),
        ] {
            let garbled = expected.replacen(from, to, 1);
            assert_ne!(garbled, expected, "{from}");
            assert!(read(&garbled).is_err(), "{to}");
            assert!(compare(&garbled, expected).is_err(), "{to}");
        }
        assert!(read(expected).is_ok());
        assert!(read(&expected.replace(".ends probe", ".ends")).is_ok());
    }
}
