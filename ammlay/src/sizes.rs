//! Sizes file of the sizing package

use crate::geometry::Nm;
use crate::primitives::unit_mos::UnitMos;
use crate::tech::Device;
use std::fs;
use std::path::Path;

/// The committed sizes file, relative to the repository's root.
pub const DEFAULT_PATH: &str = "sizing/sizes.toml";

/// What the layout takes from the sizes file.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub tuning_resistor: UnitMos,
    /// Capacitance in attofarads, so that it stays an integer.
    pub capacitor_af: i64,
    /// the capacitor's array, when the sizes file gives it
    pub capacitor_array: Option<CapacitorArray>,
}

/// The capacitor as square units of one side in rows and columns.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CapacitorArray {
    pub unit: Nm,
    pub rows: usize,
    pub columns: usize,
}

impl Sizes {
    /// The array name that builds the tuning resistor as one unit.
    pub fn tuning_resistor_cell(&self) -> String {
        let unit = &self.tuning_resistor;
        format!("nmos_1x1_w{}_l{}_nf{}", name_um(unit.w), name_um(unit.l), unit.fingers)
    }
}

/// Reads and checks a sizes file.
pub fn read(path: &Path) -> Result<Sizes, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Parses the text of a sizes file.
pub fn parse(text: &str) -> Result<Sizes, String> {
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| {
        let message: Vec<&str> = e.message().split_whitespace().collect();
        format!("not TOML: {}", message.join(" "))
    })?;

    // read the tuning resistor
    let resistor = section(&table, "tuning_resistor")?;
    let model = resistor
        .get("model")
        .and_then(toml::Value::as_str)
        .ok_or("tuning_resistor.model is missing or not a string")?;
    let device = match model {
        "sg13_hv_nmos" => Device::HvNmos,
        other => return Err(format!("tuning_resistor.model is {other}, not sg13_hv_nmos")),
    };
    let w = length(resistor, "tuning_resistor", "w_um")?;
    let l = length(resistor, "tuning_resistor", "l_um")?;
    let fingers = match resistor.get("fingers") {
        Some(toml::Value::Integer(count)) if *count > 0 && *count <= u32::MAX as i64 => *count as u32,
        Some(_) => return Err("tuning_resistor.fingers is not a positive whole number".to_string()),
        None => return Err("tuning_resistor.fingers is missing".to_string()),
    };
    let tuning_resistor = UnitMos::new(device, w, l, fingers).map_err(|e| format!("tuning_resistor: {e}"))?;

    // read the capacitor
    let capacitor = section(&table, "capacitor")?;
    let c_pf = number(capacitor, "capacitor", "c_pf")?;
    if !(c_pf > 0.0 && c_pf <= 1000.0) {
        return Err(format!("capacitor.c_pf is {c_pf}, outside 0 to 1000 pF"));
    }
    let capacitor_af = (c_pf * 1e6).round() as i64;
    let capacitor_array = array(capacitor)?;

    Ok(Sizes { tuning_resistor, capacitor_af, capacitor_array })
}

/// Reads unit_um, rows and columns of [capacitor]: all three or none.
fn array(capacitor: &toml::Table) -> Result<Option<CapacitorArray>, String> {
    let keys = ["unit_um", "rows", "columns"];
    if keys.iter().all(|key| !capacitor.contains_key(*key)) {
        return Ok(None);
    }
    let unit = length(capacitor, "capacitor", "unit_um")?;
    let count = |key: &str| match capacitor.get(key) {
        Some(toml::Value::Integer(count)) if *count > 0 && *count <= u32::MAX as i64 => Ok(*count as usize),
        Some(_) => Err(format!("capacitor.{key} is not a positive whole number")),
        None => Err(format!("capacitor.{key} is missing")),
    };
    Ok(Some(CapacitorArray { unit, rows: count("rows")?, columns: count("columns")? }))
}

fn section<'a>(table: &'a toml::Table, name: &str) -> Result<&'a toml::Table, String> {
    table
        .get(name)
        .and_then(toml::Value::as_table)
        .ok_or_else(|| format!("the table [{name}] is missing"))
}

fn number(table: &toml::Table, section: &str, key: &str) -> Result<f64, String> {
    match table.get(key) {
        Some(toml::Value::Float(value)) if value.is_finite() => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        Some(_) => Err(format!("{section}.{key} is not a number")),
        None => Err(format!("{section}.{key} is missing")),
    }
}

fn length(table: &toml::Table, section: &str, key: &str) -> Result<Nm, String> {
    let um = number(table, section, key)?;
    if !(um > 0.0 && um < 1e6) {
        return Err(format!("{section}.{key} is {um}, not a positive length below 1 m"));
    }

    // refuse what the 1 nm database cannot hold
    let nm = um * 1000.0;
    if (nm - nm.round()).abs() > 1e-6 {
        return Err(format!("{section}.{key} is {um} um, finer than 1 nm"));
    }
    Ok(nm.round() as Nm)
}

fn name_um(nm: Nm) -> String {
    let whole = nm / 1000;
    let fraction = nm % 1000;
    if fraction == 0 {
        format!("{whole}")
    } else {
        format!("{whole}p{}", format!("{fraction:03}").trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "# Generated by the sizing package\n\
        [tuning_resistor]\nmodel = \"sg13_hv_nmos\"\nw_um = 11.0\nl_um = 2.0\nfingers = 2\nvc_min_above_agnd_v = 1.06\n\n\
        [capacitor]\nc_pf = 10.0\n";

    #[test]
    fn reads_the_tuning_resistor_and_capacitor() {
        let sizes = parse(GOOD).unwrap();
        assert_eq!(sizes.tuning_resistor.w, 11_000);
        assert_eq!(sizes.tuning_resistor.l, 2_000);
        assert_eq!(sizes.tuning_resistor.fingers, 2);
        assert_eq!(sizes.capacitor_af, 10_000_000);
        assert_eq!(sizes.tuning_resistor_cell(), "nmos_1x1_w11_l2_nf2");
    }

    #[test]
    fn reads_the_capacitor_array_when_given() {
        assert_eq!(parse(GOOD).unwrap().capacitor_array, None);
        let text = GOOD.replace("c_pf = 10.0\n", "c_pf = 10.0\nunit_um = 20.36\nrows = 4\ncolumns = 3\n");
        let array = parse(&text).unwrap().capacitor_array.unwrap();
        assert_eq!((array.unit, array.rows, array.columns), (20_360, 4, 3));
        for (bad, says) in [
            (text.replace("rows = 4\n", ""), "capacitor.rows is missing"),
            (text.replace("unit_um = 20.36\n", ""), "capacitor.unit_um is missing"),
            (text.replace("columns = 3", "columns = 3.0"), "capacitor.columns is not"),
            (text.replace("rows = 4", "rows = 0"), "capacitor.rows is not"),
            (text.replace("unit_um = 20.36", "unit_um = \"20.36\""), "unit_um is not a number"),
            (text.replace("unit_um = 20.36", "unit_um = -20.36"), "not a positive length"),
            (text.replace("unit_um = 20.36", "unit_um = 20.3604"), "finer than 1 nm"),
        ] {
            let error = parse(&bad).expect_err(&bad);
            println!("{error}");
            assert!(error.contains(says), "{error} does not say {says}");
        }
    }

    #[test]
    fn names_fractional_sizes_with_p() {
        let text = GOOD.replace("w_um = 11.0", "w_um = 10.5").replace("l_um = 2.0", "l_um = 0.45");
        assert_eq!(parse(&text).unwrap().tuning_resistor_cell(), "nmos_1x1_w10p5_l0p45_nf2");
        let text = GOOD.replace("w_um = 11.0", "w_um = 10.05");
        assert_eq!(parse(&text).unwrap().tuning_resistor_cell(), "nmos_1x1_w10p05_l2_nf2");
    }

    #[test]
    fn refuses_missing_or_garbled_entries() {
        for (bad, says) in [
            (GOOD.replace("[capacitor]", "[capacitors]"), "[capacitor] is missing"),
            (GOOD.replace("fingers = 2", "fingers = 2.5"), "fingers is not"),
            (GOOD.replace("fingers = 2\n", ""), "fingers is missing"),
            (GOOD.replace("w_um = 11.0", "w_um = \"11\""), "w_um is not a number"),
            (GOOD.replace("l_um = 2.0", "l_um = 2.0004"), "finer than 1 nm"),
            (GOOD.replace("sg13_hv_nmos", "sg13_lv_nmos"), "not sg13_hv_nmos"),
            (GOOD.replace("c_pf = 10.0", "c_pf = -1.0"), "outside"),
            (GOOD.replace("[tuning_resistor]", "[tuning_resistor"), "not TOML"),
            (String::new(), "[tuning_resistor] is missing"),
        ] {
            let error = parse(&bad).expect_err(&bad);
            assert!(error.contains(says), "{error} does not say {says}");
        }
    }

    #[test]
    fn refuses_sizes_that_the_unit_refuses() {
        let short = GOOD.replace("l_um = 2.0", "l_um = 0.44");
        assert!(parse(&short).unwrap_err().contains("tuning_resistor"));
        let off_grid = GOOD.replace("w_um = 11.0", "w_um = 11.005");
        assert!(parse(&off_grid).unwrap_err().contains("tuning_resistor"));
    }
}
