//! Command-line tests of ammlay build

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn ammlay(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_ammlay")).args(args).output().expect("ammlay runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn files_under(dir: &Path) -> usize {
    match std::fs::read_dir(dir) {
        Err(_) => 0,
        Ok(entries) => entries
            .map(|e| e.unwrap().path())
            .map(|p| if p.is_dir() { files_under(&p) } else { 1 })
            .sum(),
    }
}

fn refuses(case: &str, args: &[&str], message: &str) {
    println!("case {case}");
    let out = scratch(case);
    let mut all = vec!["build"];
    all.extend_from_slice(args);
    all.extend_from_slice(&["--out", out.to_str().unwrap()]);
    let (ok, stderr) = ammlay(&all);
    assert!(!ok, "{case}: ammlay succeeded");
    assert!(stderr.contains(message), "{case}: message was: {stderr}");
    assert_eq!(files_under(&out), 0, "{case}: files were written");
}

#[test]
fn builds_views_for_good_names() {
    let out = scratch("good");
    let (ok, stderr) = ammlay(&["build", "nmos_1x1", "pmos_2x3", "--out", out.to_str().unwrap()]);
    assert!(ok, "{stderr}");
    for file in ["gds/nmos_1x1.gds", "gds/pmos_2x3.gds", "netlist/nmos_1x1.spice", "netlist/pmos_2x3.spice"] {
        assert!(out.join(file).metadata().unwrap().len() > 0, "{file}");
    }
}

#[test]
fn refuses_a_length_below_the_minimum() {
    refuses("short_nmos", &["nmos_1x1", "--l", "0.445"], "Gat.a3");
    refuses("short_pmos", &["pmos_1x1", "--l", "0.395"], "Gat.a4");
}

#[test]
fn refuses_a_width_below_the_minimum() {
    refuses("narrow", &["nmos_1x1", "--w", "0.58", "--fingers", "2"], "below the kit's minimum");
}

#[test]
fn refuses_off_grid_sizes() {
    refuses("off_grid_w", &["nmos_1x1", "--w", "2.003"], "off the 5 nm grid");
    refuses("off_grid_l", &["pmos_1x1", "--l", "0.502"], "off the 5 nm grid");
    refuses("off_grid_finger", &["nmos_1x1", "--w", "2.005", "--fingers", "2"], "per finger");
}

#[test]
fn refuses_zero_rows_or_columns() {
    refuses("zero_rows", &["nmos_0x2"], "at least one row");
    refuses("zero_columns", &["pmos_3x0"], "at least one row");
}

#[test]
fn refuses_an_unknown_device() {
    refuses("unknown_device", &["npn_1x1"], "unknown device 'npn'");
}

#[test]
fn refuses_another_kit() {
    refuses("nokit", &["nmos_1x1", "--kit", "nokit"], "kit 'nokit' is not supported");
}

#[test]
fn writes_nothing_when_one_of_several_names_is_bad() {
    refuses("one_bad", &["nmos_1x1", "nmos_2x2", "nmos_0x1"], "at least one row");
}

#[test]
fn refuses_garbled_arguments() {
    refuses("garbled_length", &["nmos_1x1", "--w", "two"], "not a length");
    refuses("no_value", &["nmos_1x1", "--fingers"], "needs a value");
    let (ok, stderr) = ammlay(&["build", "nmos_1x1"]);
    assert!(!ok && stderr.contains("--out"));
    let (ok, _) = ammlay(&["frobnicate"]);
    assert!(!ok);
}
