//! Expected netlists from the request alone

use crate::geometry::spice_um;
use crate::netlist;
use crate::tech::Device;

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

/// Writes the netlist that the request implies: every unit on nets of its own, a shorted dummy at each row end.
pub fn array_netlist(request: &ArrayRequest) -> String {
    let bulk = match request.device {
        Device::HvNmos => "VSS",
        Device::HvPmos => "VDD",
    };
    let size = format!(
        "{} w={} l={} ng={}",
        request.device.model(),
        spice_um(request.w),
        spice_um(request.l),
        request.fingers
    );
    let mut ports = Vec::new();
    let mut lines = Vec::new();
    for r in 0..request.rows {
        lines.push(format!("XDL{r} {bulk} {bulk} {bulk} {bulk} {size}"));
        for c in 0..request.columns {
            lines.push(format!("XU{r}_{c} D_{r}_{c} G_{r}_{c} S_{r}_{c} {bulk} {size}"));
            ports.extend([format!("D_{r}_{c}"), format!("G_{r}_{c}"), format!("S_{r}_{c}")]);
        }
        lines.push(format!("XDR{r} {bulk} {bulk} {bulk} {bulk} {size}"));
    }
    ports.push(bulk.to_string());
    netlist::write_lines(&request.name, &ports, &lines, "from the request alone")
}

/// Compares the netlister's output with the request's netlist.
pub fn compare(placed: &str, expected: &str) -> Result<(), Vec<String>> {
    let a = netlist::parse(placed).map_err(|e| vec![format!("placement netlist: {e}")])?;
    let b = netlist::parse(expected).map_err(|e| vec![format!("request netlist: {e}")])?;
    let diff = netlist::differences(&a, &b);
    if diff.is_empty() {
        Ok(())
    } else {
        Err(diff)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::placement::Role;
    use crate::primitives::unit_mos::UnitMos;
    use crate::tiler::MosArray;

    fn request(device: Device, rows: usize, columns: usize) -> ArrayRequest {
        ArrayRequest { name: "a".into(), device, w: 2000, l: 500, fingers: 2, rows, columns }
    }

    fn placed(device: Device, rows: usize, columns: usize) -> crate::placement::Cell {
        let unit = UnitMos::new(device, 2000, 500, 2).unwrap();
        MosArray::new(unit, rows, columns).unwrap().build("a").unwrap()
    }

    #[test]
    fn agrees_with_the_tiler_at_every_size() {
        for device in [Device::HvNmos, Device::HvPmos] {
            for rows in 1..=4 {
                for columns in 1..=4 {
                    let cell = placed(device, rows, columns);
                    let expected = array_netlist(&request(device, rows, columns));
                    assert_eq!(compare(&netlist::write(&cell), &expected), Ok(()));
                }
            }
        }
    }

    #[test]
    fn finds_a_unit_turned_into_a_dummy() {
        let mut cell = placed(Device::HvNmos, 2, 3);
        let victim = cell.devices.iter_mut().find(|d| d.name == "U1_2").unwrap();
        for net in [&mut victim.drain, &mut victim.gate, &mut victim.source] {
            *net = "VSS".into();
        }
        cell.instances.iter_mut().find(|i| i.name == "U1_2").unwrap().role = Role::Dummy;
        let err = compare(&netlist::write(&cell), &array_netlist(&request(Device::HvNmos, 2, 3))).unwrap_err();
        assert_eq!(err.len(), 2, "{err:?}");
    }

    #[test]
    fn finds_exchanged_gate_nets() {
        let mut cell = placed(Device::HvPmos, 2, 2);
        let (a, b) = (cell.devices.iter().position(|d| d.name == "U0_0").unwrap(), cell.devices.iter().position(|d| d.name == "U1_1").unwrap());
        let gate = cell.devices[a].gate.clone();
        cell.devices[a].gate = cell.devices[b].gate.clone();
        cell.devices[b].gate = gate;
        assert!(compare(&netlist::write(&cell), &array_netlist(&request(Device::HvPmos, 2, 2))).is_err());
    }

    #[test]
    fn finds_a_wrong_size() {
        let cell = placed(Device::HvNmos, 1, 1);
        let mut other = request(Device::HvNmos, 1, 1);
        other.l = 505;
        assert!(compare(&netlist::write(&cell), &array_netlist(&other)).is_err());
    }

    #[test]
    fn fails_on_a_garbled_netlist() {
        let expected = array_netlist(&request(Device::HvNmos, 1, 1));
        assert!(compare("garbage\n", &expected).is_err());
        assert!(compare(&expected, "").is_err());
    }
}
