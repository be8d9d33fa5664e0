//! Tuning resistor cell

use crate::placement::Cell;
use crate::primitives::unit_mos::MosNets;
use crate::sizes::Sizes;
use crate::tiler::{MosArray, Naming, Plan};

pub const NAME: &str = "tuning_resistor";

/// Ports in the order of the sizing package's schematic.
pub const PORTS: [&str; 4] = ["XP", "XN", "VC", "VSS"];

/// Drain on XP, gate on VC, source on XN and bulk on the substrate.
pub fn nets() -> MosNets {
    MosNets { drain: "XP".into(), gate: "VC".into(), source: "XN".into(), bulk: "VSS".into() }
}

/// Lays out the triode device of the sizes file as one unit between two dummies, inside a substrate ring.
pub fn build(sizes: &Sizes) -> Result<Cell, String> {
    let array = MosArray::new(sizes.tuning_resistor, 1, 1).map_err(|e| e.to_string())?;
    let naming = Naming::Named { units: vec![nets()], ports: PORTS.iter().map(|p| p.to_string()).collect() };
    array.build_with(NAME, &Plan { ring: true, naming }).map_err(|e| e.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{self, Options};
    use crate::geometry::Rect;
    use crate::placement::Role;
    use crate::placement::Value::{Count, Length};
    use crate::primitives::unit_mos::UnitMos;
    use crate::sizes;
    use crate::tech::*;

    const SIZES: &str = "[tuning_resistor]\nmodel = \"sg13_hv_nmos\"\nw_um = 13.5\nl_um = 1.8\nfingers = 3\n\n[capacitor]\nc_pf = 10.0\n";

    fn scratch(name: &str, text: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!("ammlay-tuning-resistor-{}-{name}.toml", std::process::id()));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn takes_its_device_from_the_sizes_file() {
        let cell = build(&sizes::parse(SIZES).unwrap()).unwrap();
        println!("devices: {:?}", cell.devices);
        assert_eq!(cell.devices.len(), 3);
        for device in &cell.devices {
            let sizes = (device.model, device.param("w"), device.param("l"), device.param("ng"));
            assert_eq!(sizes, (Device::HvNmos.model(), Some(Length(13_500)), Some(Length(1_800)), Some(Count(3))));
        }
        let unit = cell.devices.iter().find(|d| d.net("d") != Some("VSS")).unwrap();
        assert_eq!(unit.nets(), ["XP", "VC", "XN", "VSS"]);
        let dummies: Vec<_> = cell.devices.iter().filter(|d| d.net("d") == Some("VSS")).collect();
        assert_eq!(dummies.len(), 2);
        assert!(dummies.iter().all(|d| d.nets().iter().all(|n| *n == "VSS")));
        let roles: Vec<Role> = cell.instances.iter().map(|i| i.role).collect();
        assert_eq!(roles, [Role::Dummy, Role::Unit, Role::Dummy]);
    }

    #[test]
    fn orders_its_ports_and_labels_each_strap() {
        let sizes = sizes::parse(SIZES).unwrap();
        let cell = build(&sizes).unwrap();
        assert_eq!(cell.ports, PORTS);

        // find the straps from the unit's own frame
        let instance = cell.instances.iter().find(|i| i.role == Role::Unit).unwrap();
        let [drain, source, gate] = sizes.tuning_resistor.straps().map(|s| s.translate(instance.origin.x, instance.origin.y));
        for (strap, net) in [(drain, "XP"), (gate, "VC"), (source, "XN")] {
            let labels: Vec<_> = cell.labels.iter().filter(|l| l.text == net).collect();
            println!("{net}: {} labels", labels.len());
            assert_eq!(labels.len(), 1, "{net}");
            assert!(strap.contains_point(labels[0].at), "{net} lies off its strap {strap:?}");
            assert!(cell.pins.iter().any(|p| p.net == net && p.rect == strap), "{net} has no pin on its strap");
        }
    }

    #[test]
    fn lies_inside_a_substrate_ring() {
        let cell = build(&sizes::parse(SIZES).unwrap()).unwrap();
        let outer = cell.bbox_on(ACTIV).unwrap();
        let on_edge = |edge: fn(&Rect, &Rect) -> bool| cell.ties.iter().any(|t| edge(&t.diffusion, &outer));
        assert!(on_edge(|d, o| d.x0 == o.x0 && d.height() == o.height()), "no tie along the left edge");
        assert!(on_edge(|d, o| d.x1 == o.x1 && d.height() == o.height()), "no tie along the right edge");
        assert!(on_edge(|d, o| d.y0 == o.y0 && d.width() == o.width()), "no tie along the bottom edge");
        assert!(on_edge(|d, o| d.y1 == o.y1 && d.width() == o.width()), "no tie along the top edge");
        assert!(cell.ties.iter().all(|t| !t.in_nwell && t.net == "VSS"));
        assert!(cell.shapes.iter().all(|s| s.layer != NWELL));
    }

    #[test]
    fn fails_on_a_missing_or_garbled_sizes_file() {
        let missing = Options { sizes: "tests/cases/no_such_sizes.toml".into(), ..Options::default() };
        let error = cells::build(NAME, &missing).err().unwrap();
        println!("{error}");
        assert!(error.contains("no_such_sizes.toml"), "{error}");

        for (case, text, says) in [
            ("garbled", SIZES.replace("[tuning_resistor]", "[tuning_resistor"), "not TOML"),
            ("pmos", SIZES.replace("sg13_hv_nmos", "sg13_hv_pmos"), "not sg13_hv_nmos"),
            ("short", SIZES.replace("l_um = 1.8", "l_um = 0.4"), "Gat.a3"),
            ("no_width", SIZES.replace("w_um = 13.5\n", ""), "w_um is missing"),
        ] {
            let path = scratch(case, &text);
            let options = Options { sizes: path.clone(), ..Options::default() };
            let error = cells::build(NAME, &options).err().unwrap();
            println!("{case}: {error}");
            assert!(error.contains(says) && error.contains(path.to_str().unwrap()), "{case}: {error}");
        }

        let good = scratch("good", SIZES);
        let built = cells::build(NAME, &Options { sizes: good, ..Options::default() }).unwrap();
        assert!(built.spice.contains("XP VC XN VSS sg13_hv_nmos w=13.5u l=1.8u ng=3"), "{}", built.spice);
    }

    #[test]
    fn refuses_a_unit_that_no_tie_can_reach() {
        let unit = UnitMos::new(Device::HvNmos, 19_000, 2_000, 1).unwrap();
        let sizes = Sizes { tuning_resistor: unit, capacitor_af: 10_000_000, capacitor_array: None };
        assert!(build(&sizes).unwrap_err().contains("LU.b"));
    }
}
