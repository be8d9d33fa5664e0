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
    assert!(stderr.starts_with("ammlay: error: ") && stderr.lines().count() == 1, "{case}: {stderr}");
    assert_eq!(files_under(&out), 0, "{case}: files were written");
}

fn builds(case: &str, args: &[&str]) {
    println!("case {case}");
    let out = scratch(case);
    let mut all = vec!["build"];
    all.extend_from_slice(args);
    all.extend_from_slice(&["--out", out.to_str().unwrap()]);
    let (ok, stderr) = ammlay(&all);
    assert!(ok, "{case}: {stderr}");
    assert!(files_under(&out) > 0, "{case}: nothing written");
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

#[test]
fn refuses_sizes_past_their_bounds() {
    refuses("far_too_long", &["nmos_1x1", "--l", "1100000"], "L.max");
    refuses("too_long", &["pmos_1x1", "--l", "10.005"], "L.max");
    refuses("too_many_fingers", &["nmos_1x1", "--w", "30.3", "--fingers", "101"], "NG.max");
    refuses("fingers_past_u32", &["nmos_1x1", "--fingers", "4294967296"], "not a whole number");
    refuses("too_wide_finger", &["nmos_1x1", "--w", "20.005", "--fingers", "1"], "Wfinger.max");
    refuses("too_wide", &["nmos_1x1", "--w", "2000.5", "--fingers", "100"], "W.max");
    refuses("far_too_wide", &["nmos_1x1", "--w", "999999999"], "W.max");
    refuses("too_long_in_name", &["nmos_1x1_l10p005"], "L.max");
}

#[test]
fn refuses_arrays_past_their_bounds() {
    refuses("too_many_rows", &["nmos_257x1"], "rows.max");
    refuses("too_many_columns", &["pmos_1x257"], "columns.max");
    refuses("rows_past_u32", &["nmos_4294967296x1"], "too large");
}

#[test]
fn builds_just_inside_the_bounds() {
    builds("longest_gate", &["nmos_1x1", "--l", "10"]);
    builds("most_fingers", &["pmos_1x1", "--w", "30", "--fingers", "100"]);
    builds("most_rows", &["nmos_256x1_w0p3_nf1"]);
    builds("most_columns", &["pmos_1x256_w0p3_nf1"]);
}

#[test]
fn prints_rules_with_their_units() {
    let output = Command::new(env!("CARGO_BIN_EXE_ammlay")).arg("rules").output().expect("ammlay runs");
    assert!(output.status.success());
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    let line = |name: &str| {
        let found = text.lines().find(|line| line.split_whitespace().next() == Some(name));
        found.unwrap_or_else(|| panic!("no rule {name} in:\n{text}")).to_string()
    };
    for (name, quantity) in [("M1.d", "0.09 um2"), ("M1.a", "0.16 um"), ("Gat.a3", "0.45 um"), ("LU.a", "20 um"), ("L.max", "10 um")] {
        println!("rule {name}");
        let words: Vec<String> = line(name).split_whitespace().map(String::from).collect();
        assert_eq!(words[1..3].join(" "), quantity, "{name}");
    }
    assert!(!line("M1.d").contains("nm2") && !line("M1.d").contains("90"));
    let fingers: Vec<String> = line("NG.max").split_whitespace().map(String::from).collect();
    assert_eq!((fingers[1].as_str(), fingers[2].as_str()), ("100", "most"));
}

#[test]
fn builds_the_tuning_resistor_from_the_sizes_file() {
    let file = Path::new(env!("CARGO_MANIFEST_DIR")).join("../sizing/sizes.toml");
    println!("case sizes file {}", file.display());
    let output = Command::new(env!("CARGO_BIN_EXE_ammlay"))
        .args(["sizes", file.to_str().unwrap()])
        .output()
        .expect("ammlay runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let printed = String::from_utf8_lossy(&output.stdout).into_owned();
    let cell = printed
        .lines()
        .find_map(|line| line.strip_prefix("tuning_resistor "))
        .and_then(|rest| rest.split_whitespace().next())
        .expect("a tuning_resistor line");
    assert!(cell.starts_with("nmos_1x1_w"), "{printed}");

    // build the printed cell
    let out = scratch("tuning_resistor");
    let (ok, stderr) = ammlay(&["build", cell, "--out", out.to_str().unwrap()]);
    assert!(ok, "{stderr}");
    assert!(out.join(format!("netlist/{cell}.spice")).is_file());
}

#[test]
fn refuses_a_missing_sizes_file() {
    let (ok, stderr) = ammlay(&["sizes", "tests/cases/no_such_sizes.toml"]);
    assert!(!ok);
    assert!(stderr.starts_with("ammlay: error: ") && stderr.contains("no_such_sizes.toml"), "{stderr}");
}

#[test]
fn builds_the_tuning_resistor_cell_with_its_sizes_file() {
    let file = Path::new(env!("CARGO_MANIFEST_DIR")).join("../sizing/sizes.toml");
    builds("tuning_resistor_cell", &["tuning_resistor", "--sizes", file.to_str().unwrap()]);
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("tuning_resistor_cell");
    for view in ["gds/tuning_resistor.gds", "netlist/tuning_resistor.spice", "lef/tuning_resistor.lef"] {
        assert!(out.join(view).metadata().unwrap().len() > 0, "{view}");
    }
    let netlist = std::fs::read_to_string(out.join("netlist/tuning_resistor.spice")).unwrap();
    assert!(netlist.contains(".subckt tuning_resistor XP XN VC VSS\n"), "{netlist}");
}

#[test]
fn refuses_the_tuning_resistor_without_a_good_sizes_file() {
    refuses("tuning_resistor_no_sizes", &["tuning_resistor", "--sizes", "no_such_sizes.toml"], "no_such_sizes.toml");
    let garbled = scratch("garbled_sizes").with_extension("toml");
    std::fs::write(&garbled, "[tuning_resistor\nw_um = 11.0\n").unwrap();
    refuses("tuning_resistor_garbled", &["tuning_resistor", "--sizes", garbled.to_str().unwrap()], "not TOML");
    refuses("tuning_resistor_no_value", &["tuning_resistor", "--sizes"], "needs a value");
    refuses("tuning_resistor_with_arrays", &["nmos_1x1_ring", "tuning_resistor", "--sizes", "no_such_sizes.toml"], "no_such_sizes.toml");
}

#[test]
fn builds_ring_tiles_and_refuses_garbled_ring_names() {
    builds("ring_tiles", &["nmos_2x3_ring", "pmos_1x1_w0p3_l0p4_nf1_ring"]);
    refuses("ring_twice", &["nmos_2x3_ring_ring"], "given twice");
    refuses("ring_misspelt", &["pmos_1x1_rings"], "field 'rings'");
    refuses("ring_not_last", &["pmos_1x1_ring_w4"], "follows 'ring'");
}
