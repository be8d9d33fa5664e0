//! Named cells and their views

use crate::geometry::{parse_um, Nm};
use crate::netlist;
use crate::placement::Cell;
use crate::primitives::unit_mos::UnitMos;
use crate::reference::{self, ArrayRequest};
use crate::tech::{self, Device};
use crate::tiler::MosArray;
use std::fs;
use std::path::{Path, PathBuf};

/// Sizes and kit that every named cell of one build takes.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Options {
    pub kit: String,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

impl Default for Options {
    fn default() -> Self {
        Options { kit: tech::KIT.to_string(), w: 2000, l: 500, fingers: 2 }
    }
}

impl Options {
    pub fn set(&mut self, key: &str, value: &str) -> Result<(), String> {
        match key {
            "kit" => self.kit = value.to_string(),
            "w" => self.w = parse_um(value).map_err(|e| format!("--w: {e}"))?,
            "l" => self.l = parse_um(value).map_err(|e| format!("--l: {e}"))?,
            "fingers" => {
                self.fingers = value
                    .parse()
                    .map_err(|_| format!("--fingers: '{value}' is not a whole number"))?
            }
            _ => return Err(format!("unknown option --{key}")),
        }
        Ok(())
    }
}

/// Reads a cell name such as nmos_2x3: device, rows and columns.
pub fn parse_name(name: &str) -> Result<(Device, usize, usize), String> {
    let (device, size) = name
        .rsplit_once('_')
        .ok_or_else(|| format!("cell name '{name}' is not DEVICE_ROWSxCOLUMNS, such as nmos_2x3"))?;
    let device = Device::parse(device)
        .ok_or_else(|| format!("cell '{name}': unknown device '{device}' (known: nmos, pmos)"))?;
    let (rows, columns) = size
        .split_once('x')
        .ok_or_else(|| format!("cell '{name}': size '{size}' is not ROWSxCOLUMNS"))?;
    let number = |text: &str| {
        if !text.is_empty() && text.chars().all(|c| c.is_ascii_digit()) && text.len() < 5 {
            Ok(text.parse::<usize>().unwrap())
        } else {
            Err(format!("cell '{name}': '{text}' is not a count of rows or columns"))
        }
    };
    Ok((device, number(rows)?, number(columns)?))
}

/// A cell with its views, before anything is written.
pub struct Built {
    pub cell: Cell,
    pub spice: String,
    pub expected: String,
}

pub fn build(name: &str, options: &Options) -> Result<Built, String> {
    tech::check_kit(&options.kit).map_err(|e| e.to_string())?;
    let (device, rows, columns) = parse_name(name)?;
    let unit = UnitMos::new(device, options.w, options.l, options.fingers).map_err(|e| format!("cell '{name}': {e}"))?;
    let array = MosArray::new(unit, rows, columns).map_err(|e| format!("cell '{name}': {e}"))?;
    let cell = array.build(name).map_err(|e| format!("cell '{name}': {e}"))?;

    // hold the placement to the request
    let spice = netlist::write(&cell);
    let expected = reference::array_netlist(&ArrayRequest {
        name: name.to_string(),
        device,
        w: options.w,
        l: options.l,
        fingers: options.fingers,
        rows,
        columns,
    });
    reference::compare(&spice, &expected)
        .map_err(|diff| format!("cell '{name}': placement differs from the request:\n  {}", diff.join("\n  ")))?;
    Ok(Built { cell, spice, expected })
}

/// Builds every cell first and writes the views only when all of them are good.
pub fn build_all(names: &[String], options: &Options, out: &Path) -> Result<Vec<PathBuf>, String> {
    if names.is_empty() {
        return Err("no cell named".into());
    }
    let mut built = Vec::new();
    for name in names {
        built.push(build(name, options)?);
    }

    let gds_dir = out.join("gds");
    let netlist_dir = out.join("netlist");
    let lef_dir = out.join("lef");
    for dir in [&gds_dir, &netlist_dir, &lef_dir] {
        fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    }
    let mut written = Vec::new();
    for b in &built {
        let gds = gds_dir.join(format!("{}.gds", b.cell.name));
        crate::gds::save(&b.cell, &gds)?;
        let spice = netlist_dir.join(format!("{}.spice", b.cell.name));
        fs::write(&spice, &b.spice).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;
        let lef = lef_dir.join(format!("{}.lef", b.cell.name));
        crate::lef::save(&b.cell, &lef)?;
        written.extend([gds, spice, lef]);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_cell_names() {
        assert_eq!(parse_name("nmos_2x3"), Ok((Device::HvNmos, 2, 3)));
        assert_eq!(parse_name("pmos_4x1"), Ok((Device::HvPmos, 4, 1)));
        assert!(parse_name("nmos").is_err());
        assert!(parse_name("nmos_2y3").is_err());
        assert!(parse_name("nmos_-1x3").is_err());
        assert!(parse_name("bjt_1x1").unwrap_err().contains("unknown device"));
    }

    #[test]
    fn refuses_empty_arrays_and_other_kits() {
        let options = Options::default();
        assert!(build("nmos_0x2", &options).err().unwrap().contains("at least one row"));
        assert!(build("nmos_2x0", &options).err().unwrap().contains("at least one row"));
        let nokit = Options { kit: "nokit".into(), ..Options::default() };
        assert!(build("nmos_1x1", &nokit).err().unwrap().contains("nokit"));
    }
}
