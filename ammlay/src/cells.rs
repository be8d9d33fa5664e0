//! Named cells and their views

use crate::geometry::{parse_um, Nm, Point};
use crate::netlist;
use crate::placement::Cell;
use crate::pole_core;
use crate::primitives::ddpair::DdPair;
use crate::primitives::mim::{self, MimArray, MimUnit};
use crate::primitives::mirror::{self, Mirror};
use crate::primitives::unit_mos::UnitMos;
use crate::reference::{self, ArrayRequest, CapacitorRequest, DdPairRequest, MirrorRequest};
use crate::sizes;
use crate::spacing;
use crate::tech::{self, Device};
use crate::tiler::{MosArray, Plan};
use crate::tuning_resistor;
use std::fs;
use std::path::{Path, PathBuf};

/// Sizes and kit that every named cell of one build takes.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Options {
    pub kit: String,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    /// the sizing package's sizes file, which the tuning resistor takes its device from
    pub sizes: PathBuf,
}

impl Default for Options {
    fn default() -> Self {
        Options { kit: tech::KIT.to_string(), w: 2000, l: 500, fingers: 2, sizes: PathBuf::from(sizes::DEFAULT_PATH) }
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
            "sizes" => self.sizes = PathBuf::from(value),
            _ => return Err(format!("unknown option --{key}")),
        }
        Ok(())
    }
}

/// A parsed cell name: device, array size and any unit sizes that it carries.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellName {
    pub device: Device,
    pub rows: usize,
    pub columns: usize,
    pub w: Option<Nm>,
    pub l: Option<Nm>,
    pub fingers: Option<u32>,
    /// a guard ring around the array
    pub ring: bool,
}

/// Reads a whole number of a cell name.
fn whole_number(name: &str, text: &str) -> Result<u32, String> {
    if text.is_empty() || !text.chars().all(|c| c.is_ascii_digit()) {
        return Err(format!("cell '{name}': '{text}' is not a whole number"));
    }
    text.parse::<u32>().map_err(|_| format!("cell '{name}': {text} is too large a number"))
}

/// Reads the ROWSxCOLUMNS field of a cell name.
fn array_size(name: &str, size: &str) -> Result<(usize, usize), String> {
    let (rows, columns) = size
        .split_once('x')
        .ok_or_else(|| format!("cell '{name}': size '{size}' is not ROWSxCOLUMNS"))?;
    Ok((whole_number(name, rows)? as usize, whole_number(name, columns)? as usize))
}

/// Reads a cell name such as nmos_2x3, nmos_2x3_w12_l0p5_nf4 ('p' is the decimal point) or nmos_2x3_ring.
pub fn parse_name(name: &str) -> Result<CellName, String> {
    let form = "DEVICE_ROWSxCOLUMNS[_wW][_lL][_nfN][_ring], such as nmos_2x3, pmos_1x2_w4_l0p5_nf2 or nmos_2x3_ring";
    let mut fields = name.split('_');
    let device = fields.next().unwrap_or("");
    let size = fields.next().ok_or_else(|| format!("cell name '{name}' is not {form}"))?;
    let device = Device::parse(device)
        .ok_or_else(|| format!("cell '{name}': unknown device '{device}' (known: nmos, pmos)"))?;
    let (rows, columns) = array_size(name, size)?;
    let count = |text: &str| whole_number(name, text);
    let mut parsed = CellName {
        device,
        rows,
        columns,
        w: None,
        l: None,
        fingers: None,
        ring: false,
    };
    for field in fields {
        let length = |text: &str| {
            parse_um(&text.replace('p', ".")).map_err(|e| format!("cell '{name}': {e}"))
        };
        if field == "ring" {
            if parsed.ring {
                return Err(format!("cell '{name}': the field 'ring' is given twice"));
            }
            parsed.ring = true;
        } else if parsed.ring {
            return Err(format!("cell '{name}': the field '{field}' follows 'ring', which comes last; the form is {form}"));
        } else if let Some(text) = field.strip_prefix("nf") {
            parsed.fingers = Some(count(text)?);
        } else if let Some(text) = field.strip_prefix('w') {
            parsed.w = Some(length(text)?);
        } else if let Some(text) = field.strip_prefix('l') {
            parsed.l = Some(length(text)?);
        } else {
            return Err(format!("cell '{name}': field '{field}' is not wW, lL, nfN or ring; the form is {form}"));
        }
    }
    Ok(parsed)
}

/// A parsed capacitor tile name: array size and unit size.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MimName {
    pub rows: usize,
    pub columns: usize,
    pub w: Nm,
    pub l: Nm,
}

/// Reads a capacitor tile name such as mim_2x3 (10 um units) or mim_4x4_w20p36_l20p36 ('p' is the decimal point).
pub fn parse_mim_name(name: &str) -> Result<MimName, String> {
    let form = "mim_ROWSxCOLUMNS[_wW][_lL], such as mim_2x3 or mim_4x4_w20p36_l20p36";
    let mut fields = name.split('_');
    if fields.next() != Some("mim") {
        return Err(format!("cell name '{name}' is not {form}"));
    }
    let size = fields.next().ok_or_else(|| format!("cell name '{name}' is not {form}"))?;
    let (rows, columns) = array_size(name, size)?;
    let mut parsed = MimName { rows, columns, w: mim::DEFAULT_SIDE, l: mim::DEFAULT_SIDE };
    let (mut w, mut l) = (None, None);
    for field in fields {
        let length = |text: &str| parse_um(&text.replace('p', ".")).map_err(|e| format!("cell '{name}': {e}"));
        let slot = match field.chars().next() {
            Some('w') => &mut w,
            Some('l') => &mut l,
            _ => return Err(format!("cell '{name}': field '{field}' is not wW or lL; the form is {form}")),
        };
        if slot.is_some() {
            return Err(format!("cell '{name}': the field '{}' is given twice", &field[..1]));
        }
        *slot = Some(length(&field[1..])?);
    }
    parsed.w = w.unwrap_or(parsed.w);
    parsed.l = l.unwrap_or(parsed.l);
    Ok(parsed)
}

/// Sizes that a name gives to one unit, each field or none.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct UnitFields {
    pub w: Option<Nm>,
    pub l: Option<Nm>,
    pub fingers: Option<u32>,
}

/// A parsed mirror tile name: device, rows and columns of groups, the ratio list and the sizes that it gives.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MirrorName {
    pub device: Device,
    pub rows: usize,
    pub columns: usize,
    pub ratios: Vec<u32>,
    pub unit: UnitFields,
    pub cascode: UnitFields,
}

/// The ratio list of a mirror tile whose name gives none.
pub const MIRROR_RATIOS: [u32; 2] = [1, 2];

/// Reads a mirror tile name such as nmirror_2x3 (ratio 1:2), pmirror_1x1_r1-1-1 ('-' stands for ':') or
/// nmirror_1x1_w4_l2_nf2_cw2_cl0p5_cnf2 (the mirror unit's sizes, then the cascode unit's, 'p' the decimal point).
pub fn parse_mirror_name(name: &str) -> Result<MirrorName, String> {
    let form = "nmirror_ROWSxCOLUMNS[_wW][_lL][_nfN][_cwW][_clL][_cnfN][_rRATIOS] or pmirror_..., \
                such as nmirror_2x3, pmirror_1x1_r1-1-1 or nmirror_1x1_w4_l2_cw2_cl0p5";
    let mut fields = name.split('_');
    let device = match fields.next() {
        Some("nmirror") => Device::HvNmos,
        Some("pmirror") => Device::HvPmos,
        _ => return Err(format!("cell name '{name}' is not {form}")),
    };
    let size = fields.next().ok_or_else(|| format!("cell name '{name}' is not {form}"))?;
    let (rows, columns) = array_size(name, size)?;
    let mut parsed = MirrorName {
        device,
        rows,
        columns,
        ratios: MIRROR_RATIOS.to_vec(),
        unit: UnitFields::default(),
        cascode: UnitFields::default(),
    };

    // read the sizes of each unit in their fixed order, then the ratio list
    let length = |text: &str| parse_um(&text.replace('p', ".")).map_err(|e| format!("cell '{name}': {e}"));
    let mut order = 0;
    let mut ratios = false;
    for field in fields {
        if ratios {
            return Err(format!("cell '{name}': field '{field}' follows the ratio list, which comes last; the form is {form}"));
        }
        let (cascode, text) = match field.strip_prefix('c') {
            Some(rest) => (true, rest),
            None => (false, field),
        };
        let (place, kind, value) = if let Some(value) = text.strip_prefix("nf") {
            (2, "nf", value)
        } else if let Some(value) = text.strip_prefix('w') {
            (0, "w", value)
        } else if let Some(value) = text.strip_prefix('l') {
            (1, "l", value)
        } else if let (false, Some(value)) = (cascode, field.strip_prefix('r')) {
            parsed.ratios = mirror::parse_ratios(&value.replace('-', ":")).map_err(|e| format!("cell '{name}': {e}"))?;
            ratios = true;
            continue;
        } else {
            return Err(format!("cell '{name}': field '{field}' is not wW, lL, nfN, cwW, clL, cnfN or rRATIOS; the form is {form}"));
        };
        let rank = place + if cascode { 3 } else { 0 } + 1;
        if rank <= order {
            return Err(format!("cell '{name}': field '{field}' is repeated or out of order; the form is {form}"));
        }
        order = rank;
        let sizes = if cascode { &mut parsed.cascode } else { &mut parsed.unit };
        match kind {
            "w" => sizes.w = Some(length(value)?),
            "l" => sizes.l = Some(length(value)?),
            _ => sizes.fingers = Some(whole_number(name, value)?),
        }
    }
    Ok(parsed)
}

/// Reads a DD pair tile name such as ddpair_2x3: rows and columns of groups.
pub fn parse_ddpair_name(name: &str) -> Result<(usize, usize), String> {
    let form = "ddpair_ROWSxCOLUMNS, such as ddpair_2x3";
    let mut fields = name.split('_');
    if fields.next() != Some("ddpair") {
        return Err(format!("cell name '{name}' is not {form}"));
    }
    let size = fields.next().ok_or_else(|| format!("cell name '{name}' is not {form}"))?;
    let (rows, columns) = array_size(name, size)?;
    if let Some(field) = fields.next() {
        return Err(format!("cell '{name}': field '{field}' follows the size, which comes last; the form is {form}"));
    }
    Ok((rows, columns))
}

/// A cell with its views, before anything is written.
pub struct Built {
    pub cell: Cell,
    pub spice: String,
    pub expected: String,
}

pub fn build(name: &str, options: &Options) -> Result<Built, String> {
    let built = build_views(name, options)?;
    spacing::check(&built.cell.shapes).map_err(|e| format!("cell '{name}': {e}"))?;
    Ok(built)
}

/// Builds a named cell and its netlists, before the wide-line spacing is measured.
fn build_views(name: &str, options: &Options) -> Result<Built, String> {
    tech::check_kit(&options.kit).map_err(|e| e.to_string())?;
    if name == tuning_resistor::NAME {
        return build_tuning_resistor(options);
    }
    if name == pole_core::NAME {
        return build_pole_core(options);
    }
    if name.starts_with("mim_") {
        return build_capacitor(name);
    }
    if name.starts_with("nmirror_") || name.starts_with("pmirror_") {
        return build_mirror(name, options);
    }
    if name.starts_with("ddpair_") {
        return build_ddpair(name, options);
    }
    let parsed = parse_name(name)?;
    let (device, rows, columns) = (parsed.device, parsed.rows, parsed.columns);
    let w = parsed.w.unwrap_or(options.w);
    let l = parsed.l.unwrap_or(options.l);
    let fingers = parsed.fingers.unwrap_or(options.fingers);
    let unit = UnitMos::new(device, w, l, fingers).map_err(|e| format!("cell '{name}': {e}"))?;
    let array = MosArray::new(unit, rows, columns).map_err(|e| format!("cell '{name}': {e}"))?;
    let plan = Plan { ring: parsed.ring, ..Plan::default() };
    let cell = array.build_with(name, &plan).map_err(|e| format!("cell '{name}': {e}"))?;
    check_coordinates(&cell).map_err(|e| format!("cell '{name}': {e}"))?;

    // hold the placement to the request
    let spice = netlist::write(&cell);
    let expected = reference::array_netlist(&ArrayRequest {
        name: name.to_string(),
        device,
        w,
        l,
        fingers,
        rows,
        columns,
    });
    reference::compare(&spice, &expected)
        .map_err(|diff| format!("cell '{name}': placement differs from the request:\n  {}", diff.join("\n  ")))?;
    Ok(Built { cell, spice, expected })
}

/// Builds the tuning resistor from the device of the sizes file and holds it to the request-side netlist.
fn build_tuning_resistor(options: &Options) -> Result<Built, String> {
    let name = tuning_resistor::NAME;
    let sizes = sizes::read(&options.sizes).map_err(|e| format!("cell '{name}': {e}"))?;
    let cell = tuning_resistor::build(&sizes).map_err(|e| format!("cell '{name}': {e}"))?;
    check_coordinates(&cell).map_err(|e| format!("cell '{name}': {e}"))?;
    let spice = netlist::write(&cell);
    let unit = sizes.tuning_resistor;
    let expected = reference::resistor_netlist(name, unit.w, unit.l, unit.fingers);
    reference::compare(&spice, &expected)
        .map_err(|diff| format!("cell '{name}': placement differs from the request:\n  {}", diff.join("\n  ")))?;
    Ok(Built { cell, spice, expected })
}

/// Builds a capacitor tile, its top plate on TOP and its bottom plate on BOT, and holds it to the request-side netlist.
fn build_capacitor(name: &str) -> Result<Built, String> {
    let parsed = parse_mim_name(name)?;
    let unit = MimUnit::new(parsed.w, parsed.l).map_err(|e| format!("cell '{name}': {e}"))?;
    let array = MimArray::new(unit, parsed.rows, parsed.columns).map_err(|e| format!("cell '{name}': {e}"))?;
    let cell = array.build(name, "TOP", "BOT");
    check_coordinates(&cell).map_err(|e| format!("cell '{name}': {e}"))?;
    let spice = netlist::write(&cell);
    let request = CapacitorRequest { w: parsed.w, l: parsed.l, rows: parsed.rows, columns: parsed.columns };
    let expected = reference::capacitor_netlist(name, &request);
    reference::compare(&spice, &expected)
        .map_err(|diff| format!("cell '{name}': placement differs from the request:\n  {}", diff.join("\n  ")))?;
    Ok(Built { cell, spice, expected })
}

/// Builds a cascoded mirror tile and holds it to the request-side netlist. The mirror unit takes the sizes of the
/// name and otherwise the build's, and the cascode unit those of its own fields and otherwise the mirror unit's.
fn build_mirror(name: &str, options: &Options) -> Result<Built, String> {
    let parsed = parse_mirror_name(name)?;
    let (w, l, fingers) = (
        parsed.unit.w.unwrap_or(options.w),
        parsed.unit.l.unwrap_or(options.l),
        parsed.unit.fingers.unwrap_or(options.fingers),
    );
    let (cascode_w, cascode_l, cascode_fingers) =
        (parsed.cascode.w.unwrap_or(w), parsed.cascode.l.unwrap_or(l), parsed.cascode.fingers.unwrap_or(fingers));
    let unit = UnitMos::new(parsed.device, w, l, fingers).map_err(|e| format!("cell '{name}': mirror unit: {e}"))?;
    let cascode = UnitMos::new(parsed.device, cascode_w, cascode_l, cascode_fingers)
        .map_err(|e| format!("cell '{name}': cascode unit: {e}"))?;
    if parsed.rows == 0 || parsed.columns == 0 {
        return Err(format!("cell '{name}': a mirror needs at least one row and one column of groups"));
    }
    let mirror = Mirror { unit, cascode, ratios: parsed.ratios.clone(), rows: parsed.rows, columns: parsed.columns };
    let cell = mirror.build(name).map_err(|e| format!("cell '{name}': {e}"))?;
    check_coordinates(&cell).map_err(|e| format!("cell '{name}': {e}"))?;
    let spice = netlist::write(&cell);
    let request = MirrorRequest {
        name: name.to_string(),
        device: parsed.device,
        w,
        l,
        fingers,
        cascode_w,
        cascode_l,
        cascode_fingers,
        ratios: parsed.ratios,
        rows: parsed.rows,
        columns: parsed.columns,
    };
    let expected = reference::mirror_netlist(&request);
    reference::compare(&spice, &expected)
        .map_err(|diff| format!("cell '{name}': placement differs from the request:\n  {}", diff.join("\n  ")))?;
    Ok(Built { cell, spice, expected })
}

/// Builds a DD pair tile of the build's unit size and holds it to the request-side netlist.
fn build_ddpair(name: &str, options: &Options) -> Result<Built, String> {
    let (rows, columns) = parse_ddpair_name(name)?;
    let unit = UnitMos::new(Device::HvNmos, options.w, options.l, options.fingers).map_err(|e| format!("cell '{name}': {e}"))?;
    let cell = DdPair { unit, rows, columns }.build(name).map_err(|e| format!("cell '{name}': {e}"))?;
    check_coordinates(&cell).map_err(|e| format!("cell '{name}': {e}"))?;
    let spice = netlist::write(&cell);
    let request = DdPairRequest { name: name.to_string(), w: options.w, l: options.l, fingers: options.fingers, rows, columns };
    let expected = reference::ddpair_netlist(&request);
    reference::compare(&spice, &expected)
        .map_err(|diff| format!("cell '{name}': placement differs from the request:\n  {}", diff.join("\n  ")))?;
    Ok(Built { cell, spice, expected })
}

/// Builds the pole core from the resistor and capacitor of the sizes file and holds it to the request-side netlist.
fn build_pole_core(options: &Options) -> Result<Built, String> {
    let name = pole_core::NAME;
    let sizes = sizes::read(&options.sizes).map_err(|e| format!("cell '{name}': {e}"))?;
    let cell = pole_core::build(&sizes).map_err(|e| format!("cell '{name}': {}: {e}", options.sizes.display()))?;
    check_coordinates(&cell).map_err(|e| format!("cell '{name}': {e}"))?;
    let spice = netlist::write(&cell);
    let resistor = sizes.tuning_resistor;
    let array = sizes.capacitor_array.expect("the pole core was built, so the sizes file gives its array");
    let request = CapacitorRequest { w: array.unit, l: array.unit, rows: array.rows, columns: array.columns };
    let expected = reference::pole_core_netlist(name, (resistor.w, resistor.l, resistor.fingers), &request);
    reference::compare(&spice, &expected)
        .map_err(|diff| format!("cell '{name}': placement differs from the request:\n  {}", diff.join("\n  ")))?;
    Ok(Built { cell, spice, expected })
}

/// Fails when any shape, label or pin of the cell lies beyond xy.max from the origin.
pub fn check_coordinates(cell: &Cell) -> Result<(), String> {
    let limit = tech::MAX_COORDINATE;
    let range = -limit.value..=limit.value;
    let rects = cell.shapes.iter().map(|s| s.rect).chain(cell.pins.iter().map(|p| p.rect));
    let points = rects.flat_map(|r| r.corners()).chain(cell.labels.iter().map(|label| label.at));
    for Point { x, y } in points {
        if !range.contains(&x) || !range.contains(&y) {
            return Err(format!(
                "a shape at ({x}, {y}) nm lies beyond the {} nm of {}, too far for GDS coordinates",
                limit.value, limit.name
            ));
        }
    }
    Ok(())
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
    for views in &built {
        let gds = gds_dir.join(format!("{}.gds", views.cell.name));
        crate::gds::save(&views.cell, &gds)?;
        let spice = netlist_dir.join(format!("{}.spice", views.cell.name));
        fs::write(&spice, &views.spice).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;
        let lef = lef_dir.join(format!("{}.lef", views.cell.name));
        crate::lef::save(&views.cell, &lef)?;
        written.extend([gds, spice, lef]);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Rect;

    #[test]
    fn reads_cell_names() {
        let plain = |device, rows, columns| CellName { device, rows, columns, w: None, l: None, fingers: None, ring: false };
        assert_eq!(parse_name("nmos_2x3"), Ok(plain(Device::HvNmos, 2, 3)));
        assert_eq!(parse_name("pmos_4x1"), Ok(plain(Device::HvPmos, 4, 1)));
        let sized = parse_name("nmos_1x2_w12_l0p45_nf4").unwrap();
        assert_eq!((sized.w, sized.l, sized.fingers), (Some(12_000), Some(450), Some(4)));
        assert!(parse_name("nmos_1x2_w1p003").unwrap_err().contains("grid"));
        assert!(parse_name("nmos_1x2_q3").unwrap_err().contains("field 'q3'"));
        assert!(parse_name("nmos_1x2_nfx").is_err());
        assert!(parse_name("nmos").is_err());
        assert!(parse_name("nmos_2y3").is_err());
        assert!(parse_name("nmos_-1x3").is_err());
        assert!(parse_name("bjt_1x1").unwrap_err().contains("unknown device"));
        assert_eq!(parse_name("nmos_99999x1").unwrap().rows, 99_999);
        assert!(parse_name("nmos_4294967296x1").unwrap_err().contains("too large"));
        assert!(parse_name("nmos_1x1_nf4294967297").unwrap_err().contains("too large"));
    }

    #[test]
    fn reads_capacitor_names() {
        let plain = |rows, columns| MimName { rows, columns, w: 10_000, l: 10_000 };
        assert_eq!(parse_mim_name("mim_1x1"), Ok(plain(1, 1)));
        assert_eq!(parse_mim_name("mim_2x3"), Ok(plain(2, 3)));
        assert_eq!(parse_mim_name("mim_4x1"), Ok(plain(4, 1)));
        assert_eq!(parse_mim_name("mim_4x4_w20p36_l20p36"), Ok(MimName { rows: 4, columns: 4, w: 20_360, l: 20_360 }));
        assert_eq!(parse_mim_name("mim_1x2_l5"), Ok(MimName { rows: 1, columns: 2, w: 10_000, l: 5_000 }));
        for (garbled, says) in [
            ("mim", "is not mim_"),
            ("mim_2y3", "not ROWSxCOLUMNS"),
            ("mim_2x", "'' is not a whole number"),
            ("mim_-1x3", "not a whole number"),
            ("mim_2x3_nf2", "field 'nf2'"),
            ("mim_2x3_w4_w5", "given twice"),
            ("mim_2x3_w1p003", "grid"),
            ("mim_2x3_ring", "field 'ring'"),
            ("mim_4294967296x1", "too large"),
            ("cap_2x3", "is not mim_"),
        ] {
            let error = parse_mim_name(garbled).unwrap_err();
            println!("{garbled}: {error}");
            assert!(error.contains(says), "{garbled}: {error}");
        }
    }

    #[test]
    fn builds_capacitor_tiles_and_refuses_bad_ones() {
        let options = Options::default();
        for rows in 1..=4 {
            for columns in 1..=4 {
                let name = format!("mim_{rows}x{columns}");
                let built = build(&name, &options).unwrap_or_else(|e| panic!("{e}"));
                assert_eq!(built.cell.devices.len(), rows * columns, "{name}");
                assert_eq!(built.cell.ports, ["TOP", "BOT"]);
            }
        }
        for (name, says) in [
            ("mim_0x2", "at least one row"),
            ("mim_2x0", "at least one row"),
            ("mim_257x1", "rows.max"),
            ("mim_1x1_w1p135", "MIM.a"),
            ("mim_1x1_w75p005_l75", "MIM.g"),
            ("mim_42x42", "MIM.gR"),
        ] {
            let error = build(name, &options).err().unwrap();
            println!("{name}: {error}");
            assert!(error.contains(says), "{name}: {error}");
        }
    }

    #[test]
    fn reads_ddpair_names_and_refuses_garbled_ones() {
        assert_eq!(parse_ddpair_name("ddpair_1x1"), Ok((1, 1)));
        assert_eq!(parse_ddpair_name("ddpair_4x3"), Ok((4, 3)));
        for (garbled, says) in [
            ("ddpair", "is not ddpair_"),
            ("ddpair_", "not ROWSxCOLUMNS"),
            ("ddpair_2y3", "not ROWSxCOLUMNS"),
            ("ddpair_2x", "'' is not a whole number"),
            ("ddpair_x2", "'' is not a whole number"),
            ("ddpair_-1x3", "not a whole number"),
            ("ddpair_2x3_ring", "field 'ring'"),
            ("ddpair_2x3_w4", "field 'w4'"),
            ("ddpair_4294967296x1", "too large"),
            ("ddpairs_1x1", "is not ddpair_"),
        ] {
            let error = parse_ddpair_name(garbled).unwrap_err();
            println!("{garbled}: {error}");
            assert!(error.contains(says), "{garbled}: {error}");
        }
    }

    #[test]
    fn builds_ddpair_tiles_and_refuses_bad_ones() {
        let options = Options::default();
        let built = build("ddpair_2x3", &options).unwrap_or_else(|e| panic!("{e}"));
        assert_eq!(built.cell.ports.len(), 12);
        assert_eq!(built.cell.devices.len(), 12 * 6 + 2 * 20 + 4 * 2);
        for (name, options, says) in [
            ("ddpair_0x1", Options::default(), "at least one row"),
            ("ddpair_1x0", Options::default(), "at least one row"),
            ("ddpair_200x1", Options::default(), "rows.max"),
            ("ddpair_1x1", Options { fingers: 1, w: 1000, ..Options::default() }, "route tracks need"),
            ("ddpair_1x1", Options { l: 400, ..Options::default() }, "Gat.a3"),
            ("ddpair_1x1", Options { kit: "nokit".into(), ..Options::default() }, "nokit"),
        ] {
            let error = build(name, &options).err().unwrap_or_else(|| panic!("{name} was built"));
            println!("{name}: {error}");
            assert!(error.contains(says), "{name}: {error}");
        }
        assert!(build("ddpair_1x1", &Options { l: 450, ..Options::default() }).is_ok());
    }

    #[test]
    fn reads_the_ring_field() {
        let ringed = parse_name("nmos_2x3_ring").unwrap();
        assert_eq!((ringed.device, ringed.rows, ringed.columns, ringed.ring), (Device::HvNmos, 2, 3, true));
        let sized = parse_name("pmos_1x2_w4_l0p5_nf2_ring").unwrap();
        assert_eq!((sized.w, sized.l, sized.fingers, sized.ring), (Some(4_000), Some(500), Some(2), true));
        assert!(!parse_name("pmos_1x2_w4").unwrap().ring);
        for (garbled, says) in [
            ("nmos_2x3_rings", "field 'rings'"),
            ("nmos_2x3_ring2", "field 'ring2'"),
            ("nmos_2x3_Ring", "field 'Ring'"),
            ("nmos_2x3_ring_ring", "given twice"),
            ("nmos_2x3_ring_w4", "follows 'ring'"),
            ("nmos_2x3__ring", "field ''"),
            ("nmos_ring", "not ROWSxCOLUMNS"),
            ("ring_2x3", "unknown device"),
        ] {
            let error = parse_name(garbled).unwrap_err();
            println!("{garbled}: {error}");
            assert!(error.contains(says), "{garbled}: {error}");
        }
    }

    #[test]
    fn builds_a_ring_tile_with_the_netlist_of_its_plain_tile() {
        let options = Options::default();
        for (plain, ringed) in [("nmos_2x3", "nmos_2x3_ring"), ("pmos_1x1_w0p3_l0p4_nf1", "pmos_1x1_w0p3_l0p4_nf1_ring")] {
            println!("{ringed} against {plain}");
            let plain_views = build(plain, &options).unwrap();
            let ring_views = build(ringed, &options).unwrap();
            assert_eq!(ring_views.spice, plain_views.spice.replace(plain, ringed));
            assert_eq!(ring_views.cell.ports, plain_views.cell.ports);
            assert_eq!(ring_views.cell.ties.len(), plain_views.cell.ties.len() + 4);
        }
        assert!(build("nmos_257x1_ring", &options).err().unwrap().contains("rows.max"));
    }

    #[test]
    fn refuses_names_past_the_bounds() {
        let options = Options::default();
        println!("rows, columns and sizes past their bounds");
        assert!(build("nmos_257x1", &options).err().unwrap().contains("rows.max"));
        assert!(build("pmos_1x257", &options).err().unwrap().contains("columns.max"));
        assert!(build("nmos_99999x1", &options).err().unwrap().contains("rows.max"));
        assert!(build("nmos_1x1_l10p005", &options).err().unwrap().contains("L.max"));
        assert!(build("nmos_1x1_w30p3_nf101", &options).err().unwrap().contains("NG.max"));
        assert!(build("nmos_1x1_w20p005_nf1", &options).err().unwrap().contains("Wfinger.max"));
        assert!(build("nmos_1x1_w2000p5_nf100", &options).err().unwrap().contains("W.max"));
        let long = Options { l: 1_100_000_000, ..Options::default() };
        assert!(build("nmos_1x1", &long).err().unwrap().contains("L.max"));
    }

    #[test]
    fn builds_just_inside_the_bounds() {
        let options = Options::default();
        println!("rows, columns and sizes at their bounds");
        assert!(build("pmos_1x1_l10", &options).is_ok());
        assert!(build("nmos_1x1_w30_nf100", &options).is_ok());
        assert!(build("nmos_256x1_w0p3_nf1", &options).is_ok());
        assert!(build("pmos_1x256_w0p3_nf1", &options).is_ok());
    }

    fn probe(rect: Rect, label: Point) -> Cell {
        let mut cell = Cell::new("probe");
        cell.rect(tech::METAL1, rect);
        cell.label(tech::METAL1_TEXT, "VSS", label);
        cell
    }

    #[test]
    fn refuses_coordinates_beyond_the_bound() {
        let edge = tech::MAX_COORDINATE.value;
        let inside = Rect::new(-edge, -edge, edge, edge);
        assert_eq!(check_coordinates(&probe(inside, Point::new(edge, -edge))), Ok(()));
        for (rect, label) in [
            (Rect::new(0, 0, edge + 5, 10), Point::new(0, 0)),
            (Rect::new(-edge - 5, 0, 0, 10), Point::new(0, 0)),
            (Rect::new(0, 0, 10, edge + 5), Point::new(0, 0)),
            (Rect::new(0, -edge - 5, 10, 0), Point::new(0, 0)),
            (Rect::new(0, 0, 10, 10), Point::new(0, edge + 1)),
            (Rect::new(0, 0, 10, 10), Point::new(i64::MIN, 0)),
            (Rect::new(0, 0, 1 << 32, 10), Point::new(0, 0)),
        ] {
            let error = check_coordinates(&probe(rect, label)).unwrap_err();
            assert!(error.contains("xy.max"), "{error}");
        }
        let mut pinned = probe(Rect::new(0, 0, 10, 10), Point::new(0, 0));
        pinned.pin("VSS", tech::METAL1, Rect::new(0, 0, 10, edge + 5));
        assert!(check_coordinates(&pinned).is_err());
    }

    #[test]
    fn refuses_empty_arrays_and_other_kits() {
        let options = Options::default();
        assert!(build("nmos_0x2", &options).err().unwrap().contains("at least one row"));
        assert!(build("nmos_2x0", &options).err().unwrap().contains("at least one row"));
        assert!(build("nmos_1x1_l0p4", &options).err().unwrap().contains("Gat.a3"));
        assert!(build("pmos_1x1_l0p4", &options).is_ok());
        let nokit = Options { kit: "nokit".into(), ..Options::default() };
        assert!(build("nmos_1x1", &nokit).err().unwrap().contains("nokit"));
    }
}
