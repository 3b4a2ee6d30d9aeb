//! Writer round trips

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Duration;

use bcgen::cell::{Cell, Geometry};
use bcgen::cells;
use bcgen::devices::Tech;
use bcgen::geom::{Placement, Point, Polygon, Rect};
use bcgen::layers;
use bcgen::rules::Rules;
use bcgen::{gdsio, lefio};

mod common;
use common::{build_all, Scratch};

fn kit() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2")
}

fn tech() -> Tech {
    Tech::new(&Rules::load(kit().parent().unwrap(), "ihp-sg13g2").unwrap()).unwrap()
}

fn sorted_shapes(cell: &Cell) -> Vec<String> {
    let mut found: Vec<String> = cell.shapes.iter().map(|s| format!("{:?} {:?}", s.layer, s.geometry)).collect();
    found.sort();
    found
}

#[test]
fn every_cell_reads_back_as_written() {
    let tech = tech();
    let folder = Scratch::new("every_cell_reads_back");
    for name in cells::NAMES {
        println!("round trip {name}");
        let cell = cells::build(name, &tech, &kit()).unwrap();
        let path = folder.join(format!("{name}.gds"));
        let library = BTreeMap::from([(name.to_string(), cell.clone())]);
        gdsio::write(name, &library, &path).unwrap();
        let back = gdsio::read(&path).unwrap();
        let read = &back[*name];
        assert_eq!(sorted_shapes(read), sorted_shapes(&cell), "{name}");
        assert_eq!(read.labels, cell.labels, "{name}");
    }
}

#[test]
fn polygons_and_instances_survive_the_round_trip() {
    let mut leaf = Cell::new("leaf");
    let ell = Polygon::new(vec![Point::new(0, 0), Point::new(400, 0), Point::new(400, 200), Point::new(200, 200), Point::new(200, 400), Point::new(0, 400)]);
    leaf.polygon(layers::METAL2, ell.clone());
    leaf.rect(layers::METAL1, Rect::new(0, 0, 100, 100));
    let mut top = Cell::new("top");
    top.place("leaf", Placement { origin: Point::new(1000, 500), mirror_x: true, quarter_turns: 1 });
    let library = BTreeMap::from([("leaf".to_string(), leaf), ("top".to_string(), top.clone())]);
    let folder = Scratch::new("polygons_and_instances");
    let path = folder.join("hierarchy.gds");
    gdsio::write("top", &library, &path).unwrap();
    let back = gdsio::read(&path).unwrap();
    assert_eq!(back["top"].instances, top.instances);
    assert!(back["leaf"].shapes.iter().any(|s| s.geometry == Geometry::Polygon(ell.clone())));
    assert!(back["leaf"].shapes.iter().any(|s| s.geometry == Geometry::Rect(Rect::new(0, 0, 100, 100))));
}

fn listing(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

#[test]
fn gds_output_is_the_same_on_every_build() {
    let scratch = Scratch::new("same_on_every_build");
    let (first, second) = (scratch.join("first"), scratch.join("second"));
    build_all(&first);

    // Wait past a whole second, so that a date taken from the clock would differ between the builds.
    std::thread::sleep(Duration::from_millis(1100));
    build_all(&second);

    // compare every file of both builds
    for kind in ["gds", "lef"] {
        let names = listing(&first.join(kind));
        assert_eq!(names.len(), cells::NAMES.len(), "{kind} files of the first build");
        assert_eq!(listing(&second.join(kind)), names, "{kind} files of the second build");
        for name in names {
            let (a, b) = (std::fs::read(first.join(kind).join(&name)).unwrap(), std::fs::read(second.join(kind).join(&name)).unwrap());
            println!("{kind}/{name}: {} and {} bytes", a.len(), b.len());
            assert!(a == b, "{kind}/{name} differs between two builds");
        }
    }
}

#[test]
fn a_missing_cell_is_refused() {
    let mut top = Cell::new("top");
    top.place("nowhere", Placement::at(0, 0));
    let library = BTreeMap::from([("top".to_string(), top)]);
    let folder = Scratch::new("missing_cell");
    assert!(gdsio::write("top", &library, &folder.join("missing.gds")).is_err());
}

#[test]
fn lef_reads_back_with_its_pins_and_size() {
    let tech = tech();
    let folder = Scratch::new("lef_reads_back");
    for name in cells::NAMES {
        let cell = cells::build(name, &tech, &kit()).unwrap();
        let path = folder.join(format!("{name}.lef"));
        lefio::write(&cell, &path).unwrap();
        let lib = lefio::read(&path).unwrap();
        let block = &lib.macros[0];
        assert_eq!(block.name, *name);
        let outline = cell.bbox().unwrap();
        let size = block.size.clone().unwrap();
        assert_eq!(size.0.to_string(), format!("{}", rust_decimal::Decimal::new(outline.width(), 3).normalize()));
        let mut pins: Vec<&str> = block.pins.iter().map(|p| p.name.as_str()).collect();
        pins.sort();
        let mut wanted: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        wanted.sort();
        assert_eq!(pins, wanted, "{name}");
    }
}

#[test]
fn metal_outside_every_pin_becomes_an_obstruction() {
    let mut cell = Cell::new("blocked");
    cell.rect(layers::METAL1, Rect::new(0, 0, 1000, 300));
    cell.rect(layers::METAL2, Rect::new(0, 500, 1000, 800));
    cell.port("A", bcgen::cell::PinUse::Signal, layers::METAL1, &[Rect::new(0, 0, 1000, 300)]);
    let block = lefio::abstract_of(&cell).unwrap();
    assert_eq!(block.obs.len(), 1);
    assert_eq!(block.obs[0].layer_name, "Metal2");
}

#[test]
fn an_obstruction_stops_at_the_pin_that_its_metal_joins() {
    let bus = Rect::new(0, 0, 1000, 300);
    let mut cell = Cell::new("clipped");
    cell.rect(layers::METAL2, bus);
    cell.rect(layers::METAL2, Rect::new(100, 0, 300, 2000));
    cell.rect(layers::METAL2, Rect::new(500, -200, 700, 2000));
    cell.rect(layers::METAL2, Rect::new(100, 0, 300, 2000));
    cell.port("PAD", bcgen::cell::PinUse::Signal, layers::METAL2, &[bus]);
    cell.to_origin();
    let block = lefio::abstract_of(&cell).unwrap();
    assert_eq!(block.obs.len(), 1);
    let found: Vec<String> = block.obs[0]
        .geometries
        .iter()
        .map(|g| match g {
            lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) => format!("{} {} {} {}", a.x, a.y, b.x, b.y),
            other => panic!("unexpected obstruction {other:?}"),
        })
        .collect();
    println!("obstructions: {found:?}");
    assert_eq!(found, ["0.1 0.5 0.3 2.2", "0.5 0 0.7 0.2", "0.5 0.5 0.7 2.2"]);
}

#[test]
fn macro_lines_lose_only_their_semicolon() {
    let text = "VERSION 5.8 ; \nMACRO bc_up_diode_s ; \n    SIZE 1 BY 2 ;\nEND bc_up_diode_s \n";
    assert_eq!(lefio::without_macro_semicolons(text), "VERSION 5.8 ;\nMACRO bc_up_diode_s\n    SIZE 1 BY 2 ;\nEND bc_up_diode_s\n");
}
