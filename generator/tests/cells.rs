//! Cell builder tests

use std::path::PathBuf;

use bcgen::cells;
use bcgen::devices::Tech;
use bcgen::layers;
use bcgen::rules::Rules;

mod common;
use common::Scratch;

fn kit() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2")
}

fn rules() -> Rules {
    Rules::load(kit().parent().unwrap(), "ihp-sg13g2").unwrap()
}

#[test]
fn every_cell_starts_at_the_origin_on_the_grid() {
    let tech = Tech::new(&rules()).unwrap();
    for name in cells::NAMES {
        let cell = cells::build(name, &tech, &kit()).unwrap();
        let frame = cell.bbox().unwrap();
        assert_eq!((frame.x0, frame.y0), (0, 0), "{name}");
        assert!(cell.off_grid().is_empty(), "{name}");
    }
}

#[test]
fn the_pad_pitch_comes_from_the_kit_lef() {
    assert_eq!(cells::pad_pitch(&kit()).unwrap(), 80_000);
    assert!(cells::pad_pitch(&kit().join("nokit")).is_err());
}

#[test]
fn the_pad_pitch_reader_refuses_a_lef_without_the_pad() {
    let kit = Scratch::new("pad_pitch_without_the_pad");
    let folder = kit.join("libs.ref/sg13g2_io/lef");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("sg13g2_io.lef"), "MACRO sg13g2_Filler200\n  SIZE 2 BY 180 ;\nEND sg13g2_Filler200\n").unwrap();
    let error = cells::pad_pitch(kit.path()).unwrap_err();
    assert!(error.contains("no SIZE"), "{error}");
}

#[test]
fn finger_sizes_match_the_schematics() {
    let schematics = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../cells");
    for name in ["bc_down_diode_s", "bc_down_diode_l", "bc_up_diode_s", "bc_up_diode_l"] {
        let (width, length) = cells::finger_size(name).unwrap();
        let text = std::fs::read_to_string(schematics.join(format!("{name}.spice"))).unwrap();
        let wanted = format!("w={}u l={}u", width as f64 / 1000.0, length as f64 / 1000.0);
        assert!(text.contains(&wanted), "{name} schematic lacks {wanted}");
    }
}

/// Two guard-ring slices side by side: rails meet, implants and wells merge, and Activ keeps its spacing.
#[test]
fn guard_ring_slices_abut() {
    let rules = rules();
    let tech = Tech::new(&rules).unwrap();
    let cell = cells::build("bc_guard_ring", &tech, &kit()).unwrap();
    let pitch = cells::pad_pitch(&kit()).unwrap();
    assert_eq!(cell.bbox().unwrap().width(), pitch);

    for layer in [layers::METAL1, layers::PSD, layers::NWELL] {
        let spans = cell.shapes_on(layer).map(|s| s.geometry.bbox()).filter(|r| r.x0 == 0 && r.x1 == pitch).count();
        let rails = if layer == layers::METAL1 { 2 } else { 1 };
        assert_eq!(spans, rails, "{layer} must run edge to edge");
    }
    let activ_space = rules.nm("Act.b").unwrap();
    for shape in cell.shapes_on(layers::ACTIV) {
        let r = shape.geometry.bbox();
        assert!(r.x0 + (pitch - r.x1) >= activ_space, "Activ {r} comes closer than Act.b to the next slice");
    }
}
