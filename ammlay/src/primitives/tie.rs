//! Substrate and NWell tie strips

use crate::geometry::{Nm, Point, Rect};
use crate::placement::{Cell, Tie};
use crate::tech::*;

/// Height of the tie diffusion: one contact with its enclosure.
pub const TIE_HEIGHT: Nm = CNT_A.value + 2 * CNT_C.value;

/// Draws a horizontal tie strip with its diffusion from (x0, y0) to (x1, y0 + TIE_HEIGHT), and gives back its Metal1.
pub fn strip(cell: &mut Cell, x0: Nm, x1: Nm, y0: Nm, net: &str, in_nwell: bool) -> Rect {
    let diffusion = Rect::new(x0, y0, x1, y0 + TIE_HEIGHT);
    cell.rect(ACTIV, diffusion);
    if !in_nwell {
        cell.rect(PSD, diffusion.grow(PSD_C1.value));
    }

    // contact along the strip
    let pitch = CNT_A.value + CNT_B.value;
    let room = x1 - x0 - 2 * CNT_C.value;
    let count = (room + CNT_B.value) / pitch;
    let used = count * CNT_A.value + (count - 1) * CNT_B.value;
    let start = x0 + CNT_C.value + crate::geometry::floor_grid((room - used) / 2);
    let cy = y0 + TIE_HEIGHT / 2;
    for k in 0..count {
        let x = start + k * pitch;
        cell.rect(CONT, Rect::new(x, cy - CNT_A.value / 2, x + CNT_A.value, cy + CNT_A.value / 2));
    }

    let metal = Rect::new(x0, cy - CNT_A.value / 2 - M1_C1.value, x1, cy + CNT_A.value / 2 + M1_C1.value);
    cell.rect(METAL1, metal);
    cell.pin(net, METAL1, metal);
    cell.label(METAL1_TEXT, net, Point::new((x0 + x1) / 2, cy));
    cell.ties.push(Tie { net: net.to_string(), diffusion, in_nwell });
    metal
}
