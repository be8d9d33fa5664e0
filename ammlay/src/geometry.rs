//! Integer geometry on the 5 nm grid

use std::fmt;

/// Coordinates and lengths in nanometres.
pub type Nm = i64;

/// Manufacturing grid of the kit in nanometres.
pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Builds a rectangle from two corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }

    pub fn contains_point(&self, p: Point) -> bool {
        p.x >= self.x0 && p.x <= self.x1 && p.y >= self.y0 && p.y <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }

    /// Euclidean distance from a point to the rectangle, zero inside it.
    pub fn distance_to(&self, p: Point) -> f64 {
        let dx = (self.x0 - p.x).max(0).max(p.x - self.x1) as f64;
        let dy = (self.y0 - p.y).max(0).max(p.y - self.y1) as f64;
        dx.hypot(dy)
    }
}

/// Rounds down to the grid.
pub fn floor_grid(v: Nm) -> Nm {
    v.div_euclid(GRID) * GRID
}

/// Rounds up to the grid.
pub fn ceil_grid(v: Nm) -> Nm {
    -floor_grid(-v)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum LengthError {
    Garbled(String),
    FinerThanNm(String),
    OffGrid(String, Nm),
    NotPositive(String),
}

impl fmt::Display for LengthError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LengthError::Garbled(s) => write!(f, "'{s}' is not a length in um"),
            LengthError::FinerThanNm(s) => write!(f, "'{s}' um is finer than 1 nm"),
            LengthError::OffGrid(s, nm) => {
                write!(f, "'{s}' um ({nm} nm) is off the {GRID} nm grid")
            }
            LengthError::NotPositive(s) => write!(f, "'{s}' um is not a positive length"),
        }
    }
}

/// Parses a decimal length in micrometres exactly into nanometres on the grid.
pub fn parse_um(text: &str) -> Result<Nm, LengthError> {
    let s = text.trim();
    let garbled = || LengthError::Garbled(text.to_string());
    if s.is_empty() || s.starts_with('+') {
        return Err(garbled());
    }
    let (negative, digits) = match s.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, s),
    };
    let (int_part, frac_part) = match digits.split_once('.') {
        Some((i, f)) => (i, f),
        None => (digits, ""),
    };
    if int_part.is_empty() && frac_part.is_empty() {
        return Err(garbled());
    }
    if !int_part.chars().all(|c| c.is_ascii_digit()) || !frac_part.chars().all(|c| c.is_ascii_digit()) {
        return Err(garbled());
    }
    if int_part.len() > 9 {
        return Err(garbled());
    }
    let significant = frac_part.trim_end_matches('0');
    if significant.len() > 3 {
        return Err(LengthError::FinerThanNm(text.to_string()));
    }
    let whole: Nm = if int_part.is_empty() { 0 } else { int_part.parse().map_err(|_| garbled())? };
    let mut frac = significant.to_string();
    while frac.len() < 3 {
        frac.push('0');
    }
    let nm = whole * 1000 + frac.parse::<Nm>().map_err(|_| garbled())?;
    if negative || nm == 0 {
        return Err(LengthError::NotPositive(text.to_string()));
    }
    if nm % GRID != 0 {
        return Err(LengthError::OffGrid(text.to_string(), nm));
    }
    Ok(nm)
}

/// Formats nanometres as a SPICE length in micrometres, such as 0.45u.
pub fn spice_um(nm: Nm) -> String {
    let whole = nm / 1000;
    let frac = (nm % 1000).abs();
    if frac == 0 {
        format!("{whole}u")
    } else {
        let text = format!("{frac:03}");
        format!("{whole}.{}u", text.trim_end_matches('0'))
    }
}

/// Formats nanometres as micrometres with three decimals.
pub fn um(nm: Nm) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_exact_lengths() {
        assert_eq!(parse_um("2"), Ok(2000));
        assert_eq!(parse_um("0.45"), Ok(450));
        assert_eq!(parse_um("0.450"), Ok(450));
        assert_eq!(parse_um(".5"), Ok(500));
        assert_eq!(parse_um("12.005"), Ok(12005));
    }

    #[test]
    fn refuses_off_grid_and_garbled_lengths() {
        assert!(matches!(parse_um("1.003"), Err(LengthError::OffGrid(_, 1003))));
        assert!(matches!(parse_um("0.0001"), Err(LengthError::FinerThanNm(_))));
        assert!(matches!(parse_um("2um"), Err(LengthError::Garbled(_))));
        assert!(matches!(parse_um(""), Err(LengthError::Garbled(_))));
        assert!(matches!(parse_um("."), Err(LengthError::Garbled(_))));
        assert!(matches!(parse_um("1e3"), Err(LengthError::Garbled(_))));
        assert!(matches!(parse_um("-1"), Err(LengthError::NotPositive(_))));
        assert!(matches!(parse_um("0"), Err(LengthError::NotPositive(_))));
    }

    #[test]
    fn formats_spice_lengths() {
        assert_eq!(spice_um(2000), "2u");
        assert_eq!(spice_um(450), "0.45u");
        assert_eq!(spice_um(12005), "12.005u");
    }

    #[test]
    fn measures_distance_to_rectangle() {
        let r = Rect::new(0, 0, 1000, 1000);
        assert_eq!(r.distance_to(Point::new(500, 500)), 0.0);
        assert_eq!(r.distance_to(Point::new(500, 4000)), 3000.0);
        assert_eq!(r.distance_to(Point::new(4000, 5000)), 5000.0);
    }

    #[test]
    fn rounds_to_grid() {
        assert_eq!(floor_grid(12), 10);
        assert_eq!(floor_grid(-12), -15);
        assert_eq!(ceil_grid(12), 15);
        assert_eq!(ceil_grid(-12), -10);
    }
}
