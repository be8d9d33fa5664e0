//! SPICE netlists from placement data

use crate::geometry::spice_um;
use crate::placement::{Cell, DeviceInstance, Value};
use std::collections::BTreeMap;
use std::fmt;

/// The device's line: instance name, terminal nets in order, model and parameters.
pub fn device_line(device: &DeviceInstance) -> String {
    let mut line = format!("X{}", device.name);
    for terminal in &device.terminals {
        line.push(' ');
        line.push_str(&terminal.net);
    }
    line.push(' ');
    line.push_str(device.model);
    for param in &device.params {
        let value = match param.value {
            Value::Length(nm) => spice_um(nm),
            Value::Count(count) => count.to_string(),
        };
        line.push_str(&format!(" {}={value}", param.name));
    }
    line
}

/// The kit's MIM capacitor, top plate first.
pub const CAPACITOR_MODEL: &str = "cap_cmim";

fn subcircuit(name: &str, ports: &[String], lines: &[String], origin: &str) -> String {
    let mut text = format!("* {name}: written by ammlay {origin}; do not edit\n");
    text.push_str(&format!(".subckt {name}"));
    for port in ports {
        text.push(' ');
        text.push_str(port);
    }
    text.push('\n');
    for line in lines {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(&format!(".ends {name}\n"));
    text
}

/// Writes the cell as a SPICE subcircuit of kit devices.
pub fn write(cell: &Cell) -> String {
    let lines: Vec<String> = cell.devices.iter().map(device_line).collect();
    subcircuit(&cell.name, &cell.ports, &lines, "from placement data")
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    /// device lines without instance names, with their counts
    pub devices: BTreeMap<String, usize>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum NetlistError {
    NoSubcircuit,
    Unterminated(String),
    Garbled { line: usize, text: String },
}

impl fmt::Display for NetlistError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            NetlistError::NoSubcircuit => write!(f, "no .subckt found"),
            NetlistError::Unterminated(n) => write!(f, "subcircuit {n} has no .ends"),
            NetlistError::Garbled { line, text } => write!(f, "line {line} cannot be read: '{text}'"),
        }
    }
}

/// Reads the one subcircuit of a netlist written here; device lines are kept without their instance name.
pub fn parse(text: &str) -> Result<Subcircuit, NetlistError> {
    let mut current: Option<Subcircuit> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let garbled = || NetlistError::Garbled { line: index + 1, text: raw.to_string() };
        match (words[0].to_ascii_lowercase().as_str(), current.as_mut()) {
            (".subckt", None) if words.len() >= 2 => {
                current = Some(Subcircuit {
                    name: words[1].to_string(),
                    ports: words[2..].iter().map(|word| word.to_string()).collect(),
                    devices: BTreeMap::new(),
                });
            }
            (".ends", Some(_)) => return Ok(current.take().unwrap()),
            (first, Some(sub)) if first.starts_with('x') && (words.len() == 9 || is_capacitor(&words)) => {
                let params = if words.len() == 9 { &words[6..] } else { &words[4..] };
                if !params.iter().all(|p| p.contains('=')) {
                    return Err(garbled());
                }
                *sub.devices.entry(words[1..].join(" ")).or_insert(0) += 1;
            }
            _ => return Err(garbled()),
        }
    }
    match current {
        Some(sub) => Err(NetlistError::Unterminated(sub.name)),
        None => Err(NetlistError::NoSubcircuit),
    }
}

fn is_capacitor(words: &[&str]) -> bool {
    words.len() == 6 && words[3] == CAPACITOR_MODEL
}

/// Lists how two netlists differ in ports and devices; empty when they agree.
pub fn differences(placed: &Subcircuit, expected: &Subcircuit) -> Vec<String> {
    let mut out = Vec::new();
    if placed.name != expected.name {
        out.push(format!("name {} against {}", placed.name, expected.name));
    }
    if placed.ports != expected.ports {
        out.push(format!("ports differ: {} against {}", placed.ports.join(" "), expected.ports.join(" ")));
    }
    for (line, &count) in &placed.devices {
        let other = expected.devices.get(line).copied().unwrap_or(0);
        if count > other {
            out.push(format!("{}x only in the placement: {line}", count - other));
        }
    }
    for (line, &count) in &expected.devices {
        let other = placed.devices.get(line).copied().unwrap_or(0);
        if count > other {
            out.push(format!("{}x only in the request: {line}", count - other));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "* t\n.subckt a D G S B\nXU D G S B sg13_hv_nmos w=2u l=0.5u ng=2\n.ends a\n";

    #[test]
    fn reads_its_own_output() {
        let sub = parse(GOOD).unwrap();
        assert_eq!(sub.ports, ["D", "G", "S", "B"]);
        assert_eq!(sub.devices.len(), 1);
    }

    #[test]
    fn fails_on_garbled_or_missing_input() {
        assert_eq!(parse(""), Err(NetlistError::NoSubcircuit));
        assert!(matches!(parse(".subckt a D\nXU D G\n.ends\n"), Err(NetlistError::Garbled { line: 2, .. })));
        assert!(matches!(parse(".subckt a D\n"), Err(NetlistError::Unterminated(_))));
        assert!(matches!(parse("R1 a b 1k\n"), Err(NetlistError::Garbled { line: 1, .. })));
    }

    #[test]
    fn writes_and_reads_a_capacitor_top_plate_first() {
        let mut cell = Cell::new("c");
        cell.ports = vec!["TOP".into(), "BOT".into()];
        cell.devices.push(crate::primitives::mim::MimUnit { w: 10_000, l: 20_360 }.device("C0_0", "TOP", "BOT"));
        let text = write(&cell);
        println!("{text}");
        assert!(text.contains("\nXC0_0 TOP BOT cap_cmim w=10u l=20.36u\n"), "{text}");
        let sub = parse(&text).unwrap();
        assert_eq!(sub.devices.keys().collect::<Vec<_>>(), ["TOP BOT cap_cmim w=10u l=20.36u"]);
        assert!(parse(&text.replace("cap_cmim", "cap_cmimx")).is_err());
        assert!(parse(&text.replace(" l=20.36u", " l20.36u")).is_err());
    }

    #[test]
    fn finds_swapped_gate_nets() {
        let good = parse(GOOD).unwrap();
        let swapped = parse(&GOOD.replace("XU D G S", "XU D S G")).unwrap();
        assert_eq!(differences(&good, &swapped).len(), 2);
        assert!(differences(&good, &good).is_empty());
    }
}
