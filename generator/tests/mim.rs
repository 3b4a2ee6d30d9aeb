//! MIM capacitor drawer tests

use std::path::PathBuf;

use bcgen::cell::Cell;
use bcgen::cells;
use bcgen::geom::{nm, Rect};
use bcgen::layers;
use bcgen::mim::{self, MimRules};
use bcgen::rules::Rules;

fn rules() -> Rules {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT"));
    Rules::load(&root, "ihp-sg13g2").unwrap()
}

fn mim_rules() -> MimRules {
    MimRules::new(&rules()).unwrap()
}

fn rects_on(cell: &Cell, layer: layers::Layer) -> Vec<Rect> {
    cell.shapes_on(layer).map(|s| s.geometry.bbox()).collect()
}

fn drawn(width: i64, length: i64) -> (Cell, mim::MimGeometry) {
    let mut cell = Cell::new("mim_probe");
    let geometry = mim::cap_cmim(&mut cell, &mim_rules(), width, length).unwrap();
    (cell, geometry)
}

#[test]
fn the_mim_shape_has_the_asked_size() {
    for (width, length) in [(nm(36.5), nm(36.5)), (nm(10.0), nm(4.2)), (nm(2.5), nm(75.0))] {
        println!("cap_cmim {width} x {length} nm");
        let (cell, geometry) = drawn(width, length);
        let shapes = rects_on(&cell, layers::MIM);
        assert_eq!(shapes.len(), 1);
        assert_eq!((shapes[0].width(), shapes[0].height()), (width, length));
        assert_eq!(shapes[0], geometry.mim);
    }
}

#[test]
fn every_cut_sits_inside_the_mim_by_its_enclosure() {
    let rules = rules();
    let enclosure = rules.nm("Mim.d").unwrap();
    let size = rules.nm("TV1.a").unwrap();
    let space = rules.nm("TV1.b").unwrap();
    let (cell, geometry) = drawn(nm(36.5), nm(36.5));
    let cuts = rects_on(&cell, layers::VMIM);
    println!("{} Vmim cuts", cuts.len());
    assert!(!cuts.is_empty());
    for cut in &cuts {
        assert_eq!((cut.width(), cut.height()), (size, size), "TV1.a on {cut}");
        assert!(geometry.mim.grown(-enclosure).contains(cut), "Mim.d on {cut}");
        assert!(geometry.top_plate.grown(-rules.nm("TV1.d").unwrap()).contains(cut), "TV1.d on {cut}");
    }
    for (index, a) in cuts.iter().enumerate() {
        for b in &cuts[index + 1..] {
            assert!(a.distance(b) >= space as f64, "TV1.b between {a} and {b}");
        }
    }
}

#[test]
fn the_bottom_plate_encloses_the_mim_by_the_rule() {
    let rules = rules();
    let enclosure = rules.nm("Mim.c").unwrap();
    let (cell, geometry) = drawn(nm(36.5), nm(36.5));
    let plates = rects_on(&cell, layers::METAL5);
    assert_eq!(plates, vec![geometry.bottom_plate]);
    assert!(geometry.bottom_plate.grown(-enclosure).contains(&geometry.mim));
    assert!(geometry.mim.contains(&geometry.top_plate), "the top plate leaves the MIM");
    assert_eq!(rects_on(&cell, layers::TOPMETAL1), vec![geometry.top_plate]);
}

#[test]
fn no_shape_marks_an_rf_capacitor() {
    let (cell, _) = drawn(nm(36.5), nm(36.5));
    for layer in [layers::RECOG, layers::RECOG_ESD, layers::RECOG_DIODE, layers::TEXT] {
        assert_eq!(cell.shapes_on(layer).count(), 0, "{layer}");
    }
}

#[test]
fn a_width_below_mim_a_is_refused() {
    let minimum = rules().nm("Mim.a").unwrap();
    let mut cell = Cell::new("mim_probe");
    let error = mim::cap_cmim(&mut cell, &mim_rules(), minimum - 5, nm(20.0)).unwrap_err();
    println!("refused: {error}");
    assert!(error.contains("Mim.a"), "{error}");
    assert!(cell.shapes.is_empty());
}

#[test]
fn an_area_above_mim_g_is_refused() {
    let side = nm(rules().um("Mim.g").unwrap().sqrt());
    let mut cell = Cell::new("mim_probe");
    let error = mim::cap_cmim(&mut cell, &mim_rules(), side + 5, side).unwrap_err();
    println!("refused: {error}");
    assert!(error.contains("Mim.g"), "{error}");
    assert!(mim::cap_cmim(&mut cell, &mim_rules(), side, side).is_ok());
}

#[test]
fn the_test_cell_keeps_its_minus_pin_off_the_mim() {
    let kit = PathBuf::from(std::env::var_os("PDK_ROOT").unwrap()).join("ihp-sg13g2");
    let tech = bcgen::devices::Tech::new(&rules()).unwrap();
    let cell = cells::build("bc_test_cap_cmim", &tech, &kit).unwrap();
    let mim = rects_on(&cell, layers::MIM)[0];
    let minus = cell.pins.iter().find(|p| p.name == "MINUS").unwrap();
    assert_eq!(minus.metal, layers::METAL5);
    assert!(minus.rects.iter().all(|r| !r.overlaps(&mim)));
    let plus = cell.pins.iter().find(|p| p.name == "PLUS").unwrap();
    assert_eq!(plus.metal, layers::TOPMETAL1);
}

#[test]
fn the_test_cell_size_matches_its_schematic() {
    let (width, length) = cells::mim_size("bc_test_cap_cmim").unwrap();
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../cells/bc_test_cap_cmim.spice");
    let text = std::fs::read_to_string(path).unwrap();
    let wanted = format!("cap_cmim w={}u l={}u", width as f64 / 1000.0, length as f64 / 1000.0);
    assert!(text.contains(&wanted), "the schematic lacks {wanted}");
}
