//! Golden netlists against the build and the kit

use ammlay::cells::{build, Options};
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

const GOLDEN: [&str; 3] = ["nmos_1x1", "pmos_2x2", "nmos_3x2_w0p3_l0p45_nf1"];

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases").join(format!("{name}.spice"))
}

fn read_case(name: &str) -> String {
    let path = case(name);
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

fn kit_library() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
    root.join("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod.lib")
}

/// A subcircuit of the kit: how many ports it has and the names of its parameters.
#[derive(Debug)]
struct KitSubcircuit {
    ports: usize,
    parameters: BTreeSet<String>,
}

/// Reads the header of every .subckt of a model library, with its '+' continuation lines.
fn read_library(text: &str) -> Result<BTreeMap<String, KitSubcircuit>, String> {
    let mut found: BTreeMap<String, KitSubcircuit> = BTreeMap::new();
    let mut open: Option<String> = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();

        // start a header
        if first == ".subckt" {
            let name = words.get(1).ok_or(format!("library line {}: .subckt without a name", index + 1))?;
            let ports = words[2..].iter().take_while(|word| !word.contains('=')).count();
            let parameters = words[2 + ports..].iter().map(|word| parameter_name(word)).collect::<Result<_, _>>()?;
            found.insert(name.to_string(), KitSubcircuit { ports, parameters });
            open = Some(name.to_string());
            continue;
        }

        // continue it
        match (line.trim_start().strip_prefix('+'), &open) {
            (Some(rest), Some(name)) => {
                for word in rest.split_whitespace() {
                    let parameter = parameter_name(word)?;
                    found.get_mut(name).unwrap().parameters.insert(parameter);
                }
            }
            _ => open = None,
        }
    }
    if found.is_empty() {
        return Err("the library defines no subcircuit".into());
    }
    Ok(found)
}

fn parameter_name(word: &str) -> Result<String, String> {
    match word.split_once('=') {
        Some((name, _)) if !name.is_empty() => Ok(name.to_string()),
        _ => Err(format!("'{word}' is not name=value")),
    }
}

fn load_library(path: &Path) -> Result<BTreeMap<String, KitSubcircuit>, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("cannot read the kit library {}: {e}", path.display()))?;
    read_library(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Checks every line of a netlist against the kit: each device calls a kit subcircuit with its own parameter names.
fn check_against_kit(text: &str, kit: &BTreeMap<String, KitSubcircuit>) -> Result<usize, Vec<String>> {
    let mut problems = Vec::new();
    let mut devices = 0;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let at = |problem: String| format!("line {}: {problem}: '{line}'", index + 1);
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') || *first == ".ends" || (*first == ".subckt" && words.len() >= 2) {
            continue;
        }
        if !first.starts_with('X') {
            problems.push(at("neither a comment, .subckt, .ends nor a device".into()));
            continue;
        }

        // find the model after the nets
        let first_parameter = words.iter().position(|word| word.contains('='));
        let Some(model_at) = first_parameter.filter(|&position| position >= 2).map(|position| position - 1) else {
            problems.push(at("no model between the nets and the parameters".into()));
            continue;
        };
        let model = words[model_at];
        let Some(subcircuit) = kit.get(model) else {
            problems.push(at(format!("{model} is not a .subckt of the kit library")));
            continue;
        };
        if model_at - 1 != subcircuit.ports {
            problems.push(at(format!("{} nets for the {} ports of {model}", model_at - 1, subcircuit.ports)));
        }

        // check each parameter name
        for word in &words[model_at + 1..] {
            match parameter_name(word) {
                Ok(name) if subcircuit.parameters.contains(&name) => {}
                Ok(name) => problems.push(at(format!("{name} is not a parameter of {model}"))),
                Err(e) => problems.push(at(e)),
            }
        }
        devices += 1;
    }
    if devices == 0 {
        problems.push("no device line".into());
    }
    if problems.is_empty() {
        Ok(devices)
    } else {
        Err(problems)
    }
}

fn without_comments(text: &str) -> Vec<&str> {
    text.lines().filter(|line| !line.starts_with('*')).collect()
}

#[test]
fn goldens_match_both_netlists() {
    for name in GOLDEN {
        println!("golden {name}");
        let golden = read_case(name);
        let built = build(name, &Options::default()).unwrap_or_else(|e| panic!("{name}: {e}"));
        assert_eq!(built.spice, golden, "{name}: netlister");
        assert_eq!(without_comments(&built.expected), without_comments(&golden), "{name}: request");
    }
}

#[test]
fn ring_tiles_match_the_goldens_of_their_plain_tiles() {
    for name in GOLDEN {
        let ringed = format!("{name}_ring");
        println!("golden {name} as {ringed}");
        let golden = read_case(name).replace(name, &ringed);
        let built = build(&ringed, &Options::default()).unwrap_or_else(|e| panic!("{ringed}: {e}"));
        assert_eq!(built.spice, golden, "{ringed}: netlister");
        assert_eq!(without_comments(&built.expected), without_comments(&golden), "{ringed}: request");
    }
}

#[test]
fn goldens_use_the_kit_models_and_parameters() {
    let kit = load_library(&kit_library()).unwrap();
    for name in GOLDEN {
        let devices = check_against_kit(&read_case(name), &kit).unwrap_or_else(|e| panic!("{name}: {e:#?}"));
        println!("golden {name}: {devices} devices found in the kit library");
    }
}

#[test]
fn reads_the_kit_library() {
    let kit = load_library(&kit_library()).unwrap();
    for model in ["sg13_hv_nmos", "sg13_hv_pmos"] {
        println!("kit subcircuit {model}");
        let subcircuit = &kit[model];
        assert_eq!(subcircuit.ports, 4);
        for parameter in ["w", "l", "ng"] {
            assert!(subcircuit.parameters.contains(parameter), "{model} {parameter}");
        }
        assert!(!subcircuit.parameters.contains("nf"));
    }
}

#[test]
fn refuses_a_misspelt_model_or_parameter() {
    let kit = load_library(&kit_library()).unwrap();
    println!("bad_model and bad_parameter");
    let problems = check_against_kit(&read_case("bad_model"), &kit).unwrap_err();
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert!(problems[0].contains("line 4: sg13_hv_nmso is not a .subckt"), "{problems:?}");
    let problems = check_against_kit(&read_case("bad_parameter"), &kit).unwrap_err();
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert!(problems[0].contains("line 5: nf is not a parameter of sg13_hv_nmos"), "{problems:?}");
}

#[test]
fn refuses_garbled_goldens() {
    let kit = load_library(&kit_library()).unwrap();
    let golden = read_case("pmos_2x2");
    for (from, to) in [
        ("XU1_1 D_1_1 G_1_1 S_1_1 VDD", "XU1_1 D_1_1 G_1_1 S_1_1"),
        ("XU1_1 D_1_1 G_1_1 S_1_1 VDD", "XU1_1 D_1_1 G_1_1 S_1_1 VDD VDD"),
        ("XU1_1 D_1_1", "RU1_1 D_1_1"),
        ("XU1_1 D_1_1 G_1_1 S_1_1 VDD sg13_hv_pmos", "XU1_1=D_1_1 G_1_1 S_1_1 VDD sg13_hv_pmos"),
        ("w=2u l=0.5u ng=2\n.ends", "w=2u l=0.5u ng=2 m\n.ends"),
        ("w=2u l=0.5u ng=2\n.ends", "\n.ends"),
        ("w=2u l=0.5u ng=2\n.ends", "W=2u l=0.5u ng=2\n.ends"),
        ("sg13_hv_pmos w=2u l=0.5u ng=2\n.ends", "sg13_hv_pmos_psp w=2u l=0.5u ng=2\n.ends"),
    ] {
        println!("garbled: {to:?}");
        let garbled = golden.replacen(from, to, 1);
        assert_ne!(garbled, golden, "{from}");
        assert!(check_against_kit(&garbled, &kit).is_err(), "{to}");
    }
    assert!(check_against_kit("* nothing\n.subckt empty\n.ends\n", &kit).is_err());
    assert!(check_against_kit("", &kit).is_err());
}

#[test]
fn fails_without_a_kit_library() {
    println!("missing, empty and garbled libraries");
    let missing = Path::new(env!("CARGO_TARGET_TMPDIR")).join("nokit/sg13g2_moshv_mod.lib");
    assert!(load_library(&missing).unwrap_err().contains("cannot read the kit library"));
    assert!(read_library("").is_err());
    assert!(read_library("* comments only\n.model sg13_hv_nmos psp103va type = +1\n").is_err());
    assert!(read_library(".subckt\n").is_err());
    assert!(read_library(".subckt dev d g s b\n+ w=1u =2\n.ends\n").is_err());
    let other = read_library(".subckt sg13_lv_nmos d g s b\n+ w=1u l=1u ng=1\n.ends\n").unwrap();
    assert!(check_against_kit(&read_case("nmos_1x1"), &other).is_err());
}

#[test]
fn reads_parameters_on_the_header_and_its_continuations() {
    let kit = read_library(".subckt dev d g s b w=1u\n+ l=1u\n+ng=1 m=1\nR1 d s 1k\n+ q=1\n.ends\n").unwrap();
    let names: Vec<&str> = kit["dev"].parameters.iter().map(String::as_str).collect();
    assert_eq!(names, ["l", "m", "ng", "w"]);
    assert_eq!(kit["dev"].ports, 4);
}
