//! Pole core cell

use crate::placement::Cell;
use crate::primitives::mim::{MimArray, MimUnit};
use crate::sizes::Sizes;
use crate::tech::TM1_B;
use crate::tuning_resistor;

pub const NAME: &str = "pole_core";

/// Ports in the order of the sizing package's schematic.
pub const PORTS: [&str; 6] = ["IN", "ZN", "XP", "XN", "VC", "VSS"];

/// Space from the resistor's ring to the capacitor's Metal5 plate. No rule joins their layers;
/// TM1.b leaves room for TopMetal1 drawn beside the capacitor later.
pub const GAP: crate::geometry::Nm = TM1_B.value;

/// The capacitor array of the sizes file, its top plate on ZN and its bottom plate on IN.
pub fn capacitor(sizes: &Sizes) -> Result<(MimArray, Cell), String> {
    let array = sizes
        .capacitor_array
        .ok_or("the table [capacitor] gives no unit_um, rows and columns for the capacitor array")?;
    let unit = MimUnit::new(array.unit, array.unit).map_err(|e| format!("capacitor: {e}"))?;
    let mim = MimArray::new(unit, array.rows, array.columns).map_err(|e| format!("capacitor: {e}"))?;
    let cell = mim.build(NAME, "ZN", "IN");
    Ok((mim, cell))
}

/// Places the tuning resistor in its ring and the capacitor array side by side, each with its own pins.
pub fn build(sizes: &Sizes) -> Result<Cell, String> {
    let resistor = tuning_resistor::build(sizes)?;
    let (_, capacitor) = capacitor(sizes)?;
    let mut cell = Cell::new(NAME);

    // take the resistor as it stands
    cell.absorb(&resistor, 0, 0);
    cell.ties.extend(resistor.ties.iter().cloned());
    cell.instances.extend(resistor.instances.iter().cloned());
    cell.pins.extend(resistor.pins.iter().cloned());

    // place the capacitor to its right, both on the same bottom edge
    let frame = resistor.bbox().expect("the resistor has shapes");
    let dx = frame.x1 + GAP;
    cell.absorb(&capacitor, dx, 0);
    for pin in &capacitor.pins {
        cell.pin(pin.net.clone(), pin.layer, pin.rect.translate(dx, 0));
    }

    cell.ports = PORTS.iter().map(|port| port.to_string()).collect();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{self, Options};
    use crate::geometry::Rect;
    use crate::sizes;
    use crate::tech::*;

    const SIZES: &str = "[tuning_resistor]\nmodel = \"sg13_hv_nmos\"\nw_um = 11.0\nl_um = 2.0\nfingers = 2\n\n\
        [capacitor]\nc_pf = 10.0\nunit_um = 20.36\nrows = 4\ncolumns = 3\n";

    fn scratch(name: &str, text: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!("ammlay-pole-core-{}-{name}.toml", std::process::id()));
        std::fs::write(&path, text).unwrap();
        path
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn takes_the_capacitor_from_the_sizes_file() {
        let cell = build(&sizes::parse(SIZES).unwrap()).unwrap();
        let units = on(&cell, MIM);
        println!("{} units, first {:?}", units.len(), units[0]);
        assert_eq!(units.len(), 12);
        assert!(units.iter().all(|u| (u.width(), u.height()) == (20_360, 20_360)));
        let capacitors: Vec<_> = cell.devices.iter().filter(|d| d.model == crate::netlist::CAPACITOR_MODEL).collect();
        assert_eq!(capacitors.len(), 12);
        let side = Some(crate::placement::Value::Length(20_360));
        assert!(capacitors.iter().all(|c| c.nets() == ["ZN", "IN"] && (c.param("w"), c.param("l")) == (side, side)));

        // count rows and columns from the placed units
        let mut xs: Vec<_> = units.iter().map(|u| u.x0).collect();
        let mut ys: Vec<_> = units.iter().map(|u| u.y0).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        assert_eq!((ys.len(), xs.len()), (4, 3));
    }

    #[test]
    fn keeps_the_resistor_and_its_ring() {
        let cell = build(&sizes::parse(SIZES).unwrap()).unwrap();
        let resistor = tuning_resistor::build(&sizes::parse(SIZES).unwrap()).unwrap();
        assert_eq!(cell.devices[..resistor.devices.len()], resistor.devices);
        assert_eq!(cell.ties, resistor.ties);
        let frame = resistor.bbox().unwrap();
        let plate = on(&cell, METAL5).into_iter().reduce(|a, b| a.union(&b)).unwrap();
        println!("resistor {frame:?}, capacitor plate {plate:?}");
        assert_eq!(plate.x0 - frame.x1, GAP);
    }

    #[test]
    fn gives_every_port_a_pin_on_its_layer() {
        let cell = build(&sizes::parse(SIZES).unwrap()).unwrap();
        assert_eq!(cell.ports, PORTS);
        for (net, layer) in [("IN", METAL5), ("ZN", TOPMETAL1), ("XP", METAL1), ("XN", METAL1), ("VC", METAL1), ("VSS", METAL1)] {
            let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == net).collect();
            println!("{net}: {} pins", pins.len());
            assert!(!pins.is_empty(), "{net} has no pin");
            assert!(pins.iter().all(|p| p.layer == layer), "{net} has a pin off {}", layer.name);
        }
        let built = cells::build(NAME, &Options { sizes: scratch("ports", SIZES), ..Options::default() }).unwrap();
        assert!(built.spice.contains(".subckt pole_core IN ZN XP XN VC VSS\n"), "{}", built.spice);
        assert!(built.spice.contains("\nXC3_2 ZN IN cap_cmim w=20.36u l=20.36u\n"), "{}", built.spice);
        assert!(built.spice.contains(" XP VC XN VSS sg13_hv_nmos w=11u l=2u ng=2\n"), "{}", built.spice);
    }

    #[test]
    fn fails_on_a_missing_or_garbled_sizes_file() {
        let missing = Options { sizes: "tests/cases/no_such_sizes.toml".into(), ..Options::default() };
        let error = cells::build(NAME, &missing).err().unwrap();
        println!("{error}");
        assert!(error.contains("no_such_sizes.toml"), "{error}");

        for (case, text, says) in [
            ("garbled", SIZES.replace("[capacitor]", "[capacitor"), "not TOML"),
            ("no_array", SIZES.replace("unit_um = 20.36\nrows = 4\ncolumns = 3\n", ""), "no unit_um, rows and columns"),
            ("no_rows", SIZES.replace("rows = 4\n", ""), "capacitor.rows is missing"),
            ("small_unit", SIZES.replace("unit_um = 20.36", "unit_um = 1.1"), "MIM.a"),
            ("large_unit", SIZES.replace("unit_um = 20.36", "unit_um = 75.005"), "MIM.g"),
            ("off_grid", SIZES.replace("unit_um = 20.36", "unit_um = 20.362"), "grid"),
            ("no_columns", SIZES.replace("columns = 3", "columns = 0"), "capacitor.columns is not"),
        ] {
            let path = scratch(case, &text);
            let error = cells::build(NAME, &Options { sizes: path.clone(), ..Options::default() }).err().unwrap();
            println!("{case}: {error}");
            assert!(error.contains(says) && error.contains(path.to_str().unwrap()), "{case}: {error}");
        }
    }
}
