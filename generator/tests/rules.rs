//! Rule reader tests

use std::path::{Path, PathBuf};

use bcgen::rules::{RuleError, Rules};

mod common;
use common::Scratch;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/rules")
}

fn kit_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the installed kits"))
}

#[test]
fn reads_the_kit_rules() {
    let rules = Rules::load(&kit_root(), "ihp-sg13g2").expect("the kit's rule file loads");
    assert_eq!(rules.nm("Cnt.a").unwrap(), 160);
    assert_eq!(rules.nm("Cnt_a").unwrap(), 160);
    assert_eq!(rules.count("Cnt.b1_nr").unwrap(), 4);
}

#[test]
fn rounds_rules_up_to_the_grid() {
    let rules = Rules::load(&kit_root(), "ihp-sg13g2").unwrap();
    // Act.d is an area of 0.122, which is no multiple of the 5 nm grid
    assert_eq!(rules.nm("Act.d").unwrap(), 125);
}

#[test]
fn refuses_a_kit_that_is_not_installed() {
    let error = Rules::load(&kit_root(), "nokit").unwrap_err();
    assert!(matches!(error, RuleError::UnknownKit { .. }), "{error}");
    assert!(error.to_string().contains("nokit"));
}

#[test]
fn refuses_a_missing_file() {
    let error = Rules::from_file(&cases().join("absent.json")).unwrap_err();
    assert!(matches!(error, RuleError::MissingFile { .. }), "{error}");
}

#[test]
fn refuses_garbled_json() {
    let error = Rules::from_file(&cases().join("garbled.json")).unwrap_err();
    assert!(matches!(error, RuleError::Garbled { .. }), "{error}");
}

#[test]
fn refuses_a_missing_key() {
    let rules = Rules::from_file(&cases().join("missing_key.json")).unwrap();
    let error = rules.um("Cnt.b").unwrap_err();
    assert!(matches!(error, RuleError::MissingKey { .. }), "{error}");
    assert!(error.to_string().contains("Cnt_b"));
}

#[test]
fn refuses_a_value_that_is_no_number() {
    let rules = Rules::from_file(&cases().join("not_number.json")).unwrap();
    assert!(matches!(rules.um("Cnt.a").unwrap_err(), RuleError::NotNumber { .. }));
}

#[test]
fn the_command_fails_on_an_unknown_kit() {
    let out = Scratch::new("command_unknown_kit");
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_bcgen"))
        .args(["--kit", "nokit", "--out", out.path().to_str().unwrap(), "all"])
        .output()
        .expect("bcgen runs");
    assert!(!status.status.success());
    assert!(String::from_utf8_lossy(&status.stderr).contains("kit nokit is not installed"));
}

#[test]
fn the_command_fails_on_a_missing_rule_file() {
    let scratch = Scratch::new("command_missing_rule_file");
    let empty_root = scratch.join("root");
    std::fs::create_dir_all(empty_root.join("ihp-sg13g2")).unwrap();
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_bcgen"))
        .env("PDK_ROOT", &empty_root)
        .args(["--out", scratch.join("out").to_str().unwrap(), "all"])
        .output()
        .expect("bcgen runs");
    assert!(!status.status.success());
    assert!(String::from_utf8_lossy(&status.stderr).contains("cannot read rule file"));
}
