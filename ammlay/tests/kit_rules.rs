//! Rule values against the kit's DRC deck

use ammlay::tech::{Kind, RULES};
use std::path::PathBuf;

fn deck_values() -> String {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("the kit's rule values are missing: {}: {e}", path.display()))
}

/// The kit's full DRC deck, which states the rules that the JSON leaves out.
fn maximal_deck() -> String {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("the kit's full deck is missing: {}: {e}", path.display()))
}

/// The number after the last "= " in the message of output("NAME", "... = VALUE") in the full deck.
fn output_value(text: &str, name: &str) -> Option<f64> {
    let opening = format!(".output(\"{name}\", \"");
    let start = text.find(&opening)? + opening.len();
    let message = &text[start..start + text[start..].find("\")")?];
    message.rsplit_once("= ")?.1.trim().parse().ok()
}

/// The number after "KEY": in the deck's JSON, in um or um2.
fn deck_value(text: &str, key: &str) -> Option<f64> {
    let quoted = format!("\"{key}\"");
    let start = text.find(&quoted)? + quoted.len();
    let rest = text[start..].trim_start().strip_prefix(':')?.trim_start();
    let end = rest.find([',', '}', '\n']).unwrap_or(rest.len());
    rest[..end].trim().parse().ok()
}

/// The deck's key of a rule: Metal(n) rules stand as Mn, Via(n) rules above Via1 as Vn, and the MIM rules as Mim.
fn deck_key(name: &str) -> String {
    let key = name.replace('.', "_");
    if let Some(rest) = ["M2_", "M3_", "M5_"].iter().find_map(|prefix| key.strip_prefix(prefix)) {
        format!("Mn_{rest}")
    } else if let Some(rest) = key.strip_prefix("V2_") {
        format!("Vn_{rest}")
    } else if let Some(rest) = key.strip_prefix("MIM_") {
        format!("Mim_{rest}")
    } else {
        key
    }
}

#[test]
fn every_rule_equals_the_kit_deck() {
    let text = deck_values();
    let full = maximal_deck();
    for rule in RULES {
        let key = deck_key(rule.name);
        println!("rule {} against {key}", rule.name);

        // take a rule that the JSON leaves out, such as M2.c1, from the full deck's message
        let kit = deck_value(&text, &key)
            .or_else(|| output_value(&full, rule.name))
            .unwrap_or_else(|| panic!("the kit's deck has no value for {key} or {}", rule.name));

        // scale the kit's um or um2 to the table's nm or nm2
        let scale = match rule.kind {
            Kind::Area => 1e6,
            Kind::Count => 1.0,
            _ => 1e3,
        };
        let expected = (kit * scale).round() as i64;
        assert_eq!(rule.value, expected, "{} is {} in the table, {kit} in the kit's deck", rule.name, rule.value);
    }
}

#[test]
fn names_the_deck_keys() {
    assert_eq!(deck_key("Cnt.c"), "Cnt_c");
    assert_eq!(deck_key("M5.a"), "Mn_a");
    assert_eq!(deck_key("M1.a"), "M1_a");
    assert_eq!(deck_key("M2.c1"), "Mn_c1");
    assert_eq!(deck_key("M3.d"), "Mn_d");
    assert_eq!(deck_key("V1.c"), "V1_c");
    assert_eq!(deck_key("V2.c1"), "Vn_c1");
    assert_eq!(deck_key("MIM.gR"), "Mim_gR");
    assert_eq!(deck_key("TV1.d"), "TV1_d");
    assert_eq!(deck_key("TM1.b"), "TM1_b");
    assert_eq!(deck_key("M1.e_w"), "M1_e_w");
    assert_eq!(deck_key("M1.f_cr"), "M1_f_cr");
    assert_eq!(deck_key("Mn.e"), "Mn_e");
    assert_eq!(deck_key("Mn.f_w"), "Mn_f_w");
    assert_eq!(deck_key("TM2.bR_cr"), "TM2_bR_cr");
}

#[test]
fn reads_the_full_deck_messages() {
    let text = "end.().output(\"M2.c1\", \"Min. Metal2 endcap enclosure of Via1 (at least one side) = 0.05\")\n\
                end.().output(\"M2.d\", \"Min. Metal2 area (um2) = 0.144\")\n\
                end.().output(\"M2.x\", \"no value\")";
    assert_eq!(output_value(text, "M2.c1"), Some(0.05));
    assert_eq!(output_value(text, "M2.d"), Some(0.144));
    assert_eq!(output_value(text, "M2.x"), None);
    assert_eq!(output_value(text, "M3.c1"), None);
}

#[test]
fn reads_the_deck_format() {
    let text = "{\"drc_rules\": {\"Cnt_c\": 0.07, \"M1_d\": 0.09,\n \"LU_b\": 20.0}}";
    assert_eq!(deck_value(text, "Cnt_c"), Some(0.07));
    assert_eq!(deck_value(text, "LU_b"), Some(20.0));
    assert_eq!(deck_value(text, "Cnt_d"), None);
    assert_eq!(deck_value("{\"Cnt_c\": \"No value\"}", "Cnt_c"), None);
}
