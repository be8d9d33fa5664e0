//! Rule values against the kit's DRC deck

use ammlay::tech::{Kind, RULES};
use std::path::PathBuf;

fn deck_values() -> String {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("the kit's rule values are missing: {}: {e}", path.display()))
}

/// The number after "KEY": in the deck's JSON, in um or um2.
fn deck_value(text: &str, key: &str) -> Option<f64> {
    let quoted = format!("\"{key}\"");
    let start = text.find(&quoted)? + quoted.len();
    let rest = text[start..].trim_start().strip_prefix(':')?.trim_start();
    let end = rest.find([',', '}', '\n']).unwrap_or(rest.len());
    rest[..end].trim().parse().ok()
}

/// The deck's key of a rule: Metal(n) rules stand as Mn, and the MIM rules as Mim.
fn deck_key(name: &str) -> String {
    let key = name.replace('.', "_");
    if let Some(rest) = key.strip_prefix("M5_") {
        format!("Mn_{rest}")
    } else if let Some(rest) = key.strip_prefix("MIM_") {
        format!("Mim_{rest}")
    } else {
        key
    }
}

#[test]
fn every_rule_equals_the_kit_deck() {
    let text = deck_values();
    for rule in RULES {
        let key = deck_key(rule.name);
        println!("rule {} against {key}", rule.name);
        let kit = deck_value(&text, &key).unwrap_or_else(|| panic!("the kit's deck has no value for {key}"));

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
    assert_eq!(deck_key("MIM.gR"), "Mim_gR");
    assert_eq!(deck_key("TV1.d"), "TV1_d");
    assert_eq!(deck_key("TM1.b"), "TM1_b");
}

#[test]
fn reads_the_deck_format() {
    let text = "{\"drc_rules\": {\"Cnt_c\": 0.07, \"M1_d\": 0.09,\n \"LU_b\": 20.0}}";
    assert_eq!(deck_value(text, "Cnt_c"), Some(0.07));
    assert_eq!(deck_value(text, "LU_b"), Some(20.0));
    assert_eq!(deck_value(text, "Cnt_d"), None);
    assert_eq!(deck_value("{\"Cnt_c\": \"No value\"}", "Cnt_c"), None);
}
