//! Written layout and abstract tests

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use bcgen::cell::Cell;
use bcgen::cells;
use bcgen::devices::Tech;
use bcgen::geom::Rect;
use bcgen::layers;
use bcgen::rules::Rules;
use bcgen::{gdsio, lefio};
use lef21::{LefGeometry, LefShape};
use rust_decimal::prelude::ToPrimitive;
use rust_decimal::Decimal;

mod common;
use common::{build_all, Scratch};

fn kit() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2")
}

/// Pins and obstructions of one LEF macro, in nm.
#[derive(Debug, Default)]
struct Abstract {
    /// (pin, layer, rectangle)
    pins: Vec<(String, String, Rect)>,
    /// (layer, rectangle)
    obs: Vec<(String, Rect)>,
}

fn nm(value: Decimal) -> Result<i64, String> {
    (value * Decimal::from(1000)).round().to_i64().ok_or_else(|| format!("{value} um does not fit"))
}

fn rects(geometries: &[LefGeometry]) -> Result<Vec<Rect>, String> {
    geometries
        .iter()
        .map(|geometry| match geometry {
            LefGeometry::Shape(LefShape::Rect(a, b)) => Ok(Rect::new(nm(a.x)?, nm(a.y)?, nm(b.x)?, nm(b.y)?)),
            other => Err(format!("cannot judge the shape {other:?}")),
        })
        .collect()
}

fn read_abstract(path: &Path) -> Result<Abstract, String> {
    let library = lefio::read(path)?;
    let [block] = library.macros.as_slice() else {
        return Err(format!("{} holds {} macros", path.display(), library.macros.len()));
    };
    let mut found = Abstract::default();
    for pin in &block.pins {
        for port in &pin.ports {
            for layer in &port.layers {
                for r in rects(&layer.geometries)? {
                    found.pins.push((pin.name.clone(), layer.layer_name.clone(), r));
                }
            }
        }
    }
    for layer in &block.obs {
        for r in rects(&layer.geometries)? {
            found.obs.push((layer.layer_name.clone(), r));
        }
    }
    Ok(found)
}

/// Every item that repeats an earlier one.
fn repeats(mut items: Vec<String>) -> Vec<String> {
    items.sort();
    items.windows(2).filter(|pair| pair[0] == pair[1]).map(|pair| pair[0].clone()).collect()
}

fn obs_repeats(block: &Abstract) -> Vec<String> {
    repeats(block.obs.iter().map(|(layer, r)| format!("{layer} {r}")).collect())
}

/// Every obstruction that shares area with a pin on its layer.
fn obs_over_pins(block: &Abstract) -> Vec<String> {
    let mut found = Vec::new();
    for (layer, r) in &block.obs {
        for (pin, pin_layer, pin_rect) in &block.pins {
            if pin_layer == layer && r.overlaps(pin_rect) {
                found.push(format!("{layer} {r} over {pin} {pin_rect}"));
            }
        }
    }
    found
}

/// Repeated shapes on one layer in every cell of a GDS library.
fn gds_repeats(library: &BTreeMap<String, Cell>) -> Vec<String> {
    let mut found = Vec::new();
    for (name, cell) in library {
        let shapes = cell.shapes.iter().map(|s| format!("{name} {} {:?}", s.layer, s.geometry)).collect();
        found.extend(repeats(shapes));
    }
    found
}

/// True when two rectangles overlap or share an edge of some length, so that metal joins.
fn joined(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// Pins of `cell` that metal on one layer joins, as text.
fn joined_pins(cell: &Cell) -> Vec<String> {
    let mut found = Vec::new();
    for &metal in layers::METALS {
        // group the layer's shapes and pin rectangles
        let mut nodes: Vec<(Rect, Option<&str>)> = cell.shapes_on(metal).map(|s| (s.geometry.bbox(), None)).collect();
        for pin in cell.pins.iter().filter(|p| p.metal == metal) {
            nodes.extend(pin.rects.iter().map(|&r| (r, Some(pin.name.as_str()))));
        }
        let mut group: Vec<usize> = (0..nodes.len()).collect();
        fn root(group: &mut [usize], mut i: usize) -> usize {
            while group[i] != i {
                group[i] = group[group[i]];
                i = group[i];
            }
            i
        }
        for i in 0..nodes.len() {
            for j in i + 1..nodes.len() {
                if joined(&nodes[i].0, &nodes[j].0) {
                    let (a, b) = (root(&mut group, i), root(&mut group, j));
                    group[a] = b;
                }
            }
        }

        // name the pins in each group
        let mut names: BTreeMap<usize, Vec<&str>> = BTreeMap::new();
        for (index, (_, pin)) in nodes.iter().enumerate() {
            if let Some(pin) = pin {
                let entry = names.entry(root(&mut group, index)).or_default();
                if !entry.contains(pin) {
                    entry.push(pin);
                }
            }
        }
        for pins in names.values().filter(|pins| pins.len() > 1) {
            found.push(format!("{} joins {} on {}", cell.name, pins.join(" and "), metal.name));
        }
    }
    found
}

#[test]
fn written_gds_holds_no_repeated_shape_on_a_layer() {
    let scratch = Scratch::new("gds_repeats");
    build_all(scratch.path());
    for name in cells::NAMES {
        let library = gdsio::read(&scratch.join(format!("gds/{name}.gds"))).unwrap();
        let shapes: usize = library.values().map(|cell| cell.shapes.len()).sum();
        let found = gds_repeats(&library);
        println!("{name}: {shapes} shapes, {} repeated", found.len());
        assert!(shapes > 0, "{name} has no shapes");
        assert!(found.is_empty(), "{name} repeats {} shapes, first {}", found.len(), found[0]);
    }
}

#[test]
fn written_lef_obstructions_are_single_and_clear_of_the_pins() {
    let scratch = Scratch::new("lef_obstructions");
    build_all(scratch.path());
    for name in cells::NAMES {
        let block = read_abstract(&scratch.join(format!("lef/{name}.lef"))).unwrap();
        let (repeated, over) = (obs_repeats(&block), obs_over_pins(&block));
        println!("{name}: {} pin and {} obstruction rectangles, {} repeated, {} over a pin", block.pins.len(), block.obs.len(), repeated.len(), over.len());
        assert!(!block.pins.is_empty(), "{name} has no pins");
        assert!(repeated.is_empty(), "{name} repeats the obstructions {repeated:?}");
        assert!(over.is_empty(), "{name} has obstructions over its pins: {over:?}");
    }
}

#[test]
fn no_metal_joins_two_pins_on_one_layer() {
    let tech = Tech::new(&Rules::load(kit().parent().unwrap(), "ihp-sg13g2").unwrap()).unwrap();
    for name in cells::NAMES {
        let cell = cells::build(name, &tech, &kit()).unwrap();
        let found = joined_pins(&cell);
        println!("{name}: {} pins, {} joined", cell.pins.len(), found.len());
        assert!(found.is_empty(), "{found:?}");
    }
}

#[test]
fn the_checks_see_one_grid_step_of_overlap_and_refuse_what_they_cannot_read() {
    let scratch = Scratch::new("abstract_checks");
    let header = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO probe\n  CLASS BLOCK ;\n  SIZE 3 BY 1 ;\n";
    let pin = "  PIN A\n    DIRECTION INOUT ;\n    PORT\n      LAYER Metal2 ;\n        RECT 0 0 1 1 ;\n    END\n  END A\n";
    let write = |name: &str, obs: &str| {
        let path = scratch.join(name);
        std::fs::write(&path, format!("{header}{pin}  OBS\n{obs}  END\nEND probe\nEND LIBRARY\n")).unwrap();
        path
    };

    // touching, one step over, a repeat, and another layer
    let obs = "    LAYER Metal2 ;\n      RECT 1 0 2 1 ;\n      RECT 0.995 0 2 1 ;\n      RECT 1 0 2 1 ;\n    LAYER Metal1 ;\n      RECT 0 0 1 1 ;\n";
    let block = read_abstract(&write("probe.lef", obs)).unwrap();
    println!("probe: {block:?}");
    assert_eq!(obs_repeats(&block), vec!["Metal2 (1.000, 0.000; 2.000, 1.000) um".to_string()]);
    let over = obs_over_pins(&block);
    assert_eq!(over.len(), 1, "{over:?}");
    assert!(over[0].starts_with("Metal2 (0.995"), "{over:?}");

    // a shape the checks cannot judge, a garbled file and a missing one
    let polygon = write("polygon.lef", "    LAYER Metal2 ;\n      POLYGON 1 0 2 0 2 1 1 1 ;\n");
    assert!(read_abstract(&polygon).unwrap_err().contains("cannot judge"));
    let garbled = scratch.join("garbled.lef");
    std::fs::write(&garbled, format!("{header}  PIN A\n    PORT\n      LAYER Metal2 ;\n        RECT 0 0 one 1 ;\n")).unwrap();
    assert!(read_abstract(&garbled).is_err());
    assert!(read_abstract(&scratch.join("absent.lef")).is_err());
    assert!(gdsio::read(&scratch.join("absent.gds")).is_err());
}

#[test]
fn the_checks_see_a_repeated_shape_and_joined_pins() {
    // a repeat on one layer, and the same rectangle on another
    let mut cell = Cell::new("probe");
    cell.rect(layers::METAL1, Rect::new(0, 0, 100, 100));
    cell.rect(layers::METAL2, Rect::new(0, 0, 100, 100));
    cell.rect(layers::METAL1, Rect::new(0, 0, 100, 100));
    let library = BTreeMap::from([("probe".to_string(), cell.clone())]);
    assert_eq!(gds_repeats(&library).len(), 1);

    // two pins that touch through metal, and two kept one grid step apart
    cell.rect(layers::METAL2, Rect::new(100, 0, 300, 100));
    cell.port("A", bcgen::cell::PinUse::Signal, layers::METAL2, &[Rect::new(0, 0, 100, 100)]);
    cell.port("B", bcgen::cell::PinUse::Signal, layers::METAL2, &[Rect::new(200, 0, 300, 100)]);
    cell.port("C", bcgen::cell::PinUse::Signal, layers::METAL2, &[Rect::new(305, 0, 400, 100)]);
    let found = joined_pins(&cell);
    println!("probe: {found:?}");
    assert_eq!(found, vec!["probe joins A and B on Metal2".to_string()]);
}
