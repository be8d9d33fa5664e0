//! The ammlay command

use ammlay::cells::{build_all, Options};
use ammlay::sizes;
use ammlay::tech::{LIMITS, RULES};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage:
  ammlay build NAME... --out DIR [--kit KIT] [--w UM] [--l UM] [--fingers N] [--sizes FILE]
  ammlay rules
  ammlay sizes [FILE]

NAME is DEVICE_ROWSxCOLUMNS, with DEVICE nmos (sg13_hv_nmos) or pmos (sg13_hv_pmos), and
_ring at its end for an array inside its guard ring; mim_ROWSxCOLUMNS[_wW][_lL] for an array
of cap_cmim units (10 um by default); tuning_resistor, which takes its device from the sizes
file (--sizes, default sizing/sizes.toml); or pole_core, which takes the tuning resistor and
the capacitor array from the same file.
W is the width of one unit over all its fingers; defaults: --w 2 --l 0.5 --fingers 2.
sizes reads the sizing package's sizes file (default sizing/sizes.toml) and prints
the tuning resistor's device as an array name, which `ammlay build` takes.";

fn run(args: &[String]) -> Result<(), String> {
    match args.first().map(String::as_str) {
        Some("build") => {
            let mut names = Vec::new();
            let mut out: Option<PathBuf> = None;
            let mut options = Options::default();
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                if let Some(key) = arg.strip_prefix("--") {
                    let value = rest
                        .next()
                        .filter(|v| !v.starts_with("--"))
                        .ok_or_else(|| format!("--{key} needs a value"))?;
                    if key == "out" {
                        out = Some(PathBuf::from(value));
                    } else {
                        options.set(key, value)?;
                    }
                } else {
                    names.push(arg.clone());
                }
            }
            let out = out.ok_or("--out DIR is needed")?;
            let written = build_all(&names, &options, &out)?;
            println!("ammlay: wrote {} files for {} cells under {}", written.len(), names.len(), out.display());
            Ok(())
        }
        Some("rules") => {
            for rule in RULES.iter().chain(LIMITS) {
                println!("{:<11} {:>10} {:<3}  {:<52} {}", rule.name, rule.number(), rule.unit(), rule.text, rule.section);
            }
            Ok(())
        }
        Some("sizes") => {
            let path = match args.get(1..) {
                Some([]) | None => PathBuf::from(sizes::DEFAULT_PATH),
                Some([file]) => PathBuf::from(file),
                Some(_) => return Err(USAGE.to_string()),
            };
            let read = sizes::read(&path)?;
            let unit = &read.tuning_resistor;
            println!("tuning_resistor {} w={}nm l={}nm fingers={}", read.tuning_resistor_cell(), unit.w, unit.l, unit.fingers);
            println!("capacitor {}aF", read.capacitor_af);
            Ok(())
        }
        Some("help") | Some("--help") | Some("-h") => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("ammlay: error: {message}");
            ExitCode::from(2)
        }
    }
}
