//! Pad device cell tests

use std::path::PathBuf;

use bcgen::cell::Cell;
use bcgen::cells;
use bcgen::devices::Tech;
use bcgen::geom::Rect;
use bcgen::layers;
use bcgen::rules::Rules;

const PAD_CELLS: [&str; 3] = ["bc_pad_clamp", "bc_vdd_pad_clamp", "bc_up_diode_x24"];

fn kit() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2")
}

fn build(name: &str) -> Cell {
    let rules = Rules::load(kit().parent().unwrap(), "ihp-sg13g2").unwrap();
    let tech = Tech::new(&rules).unwrap();
    cells::build(name, &tech, &kit()).unwrap()
}

fn rects_on(cell: &Cell, layer: layers::Layer) -> Vec<Rect> {
    cell.shapes_on(layer).map(|s| s.geometry.bbox()).collect()
}

fn pin(cell: &Cell, name: &str) -> Vec<Rect> {
    cell.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("{} has no pin {name}", cell.name)).rects.clone()
}

/// The Metal1 under PAD: every Metal1 shape that holds a Via1 under a Metal2 strip that meets the PAD bus.
fn pad_metal1(cell: &Cell) -> Vec<Rect> {
    let bus = pin(cell, "PAD");
    let strips: Vec<Rect> = rects_on(cell, layers::METAL2)
        .into_iter()
        .filter(|m| bus.iter().any(|b| m.overlaps(b) || m.y1 == b.y0 || m.y0 == b.y1))
        .collect();
    let vias: Vec<Rect> = rects_on(cell, layers::VIA1).into_iter().filter(|v| strips.iter().any(|s| s.contains(v))).collect();
    let metal1 = rects_on(cell, layers::METAL1);
    let under: Vec<Rect> = metal1.into_iter().filter(|m| vias.iter().any(|v| m.contains(v))).collect();
    println!("{}: {} vias on PAD over {} Metal1 shapes", cell.name, vias.len(), under.len());
    under
}

#[test]
fn pad_metal1_lies_only_over_contacted_diffusion() {
    for name in PAD_CELLS {
        let cell = build(name);
        let activ = rects_on(&cell, layers::ACTIV);
        let contacts = rects_on(&cell, layers::CONT);
        let under = pad_metal1(&cell);
        assert!(!under.is_empty(), "{name}: no Metal1 found under PAD");
        for metal in under {
            assert!(activ.iter().any(|a| a.contains(&metal)), "{name}: PAD Metal1 {metal} leaves the Activ");
            assert!(contacts.iter().any(|c| metal.contains(c)), "{name}: PAD Metal1 {metal} holds no contact");
        }
    }
}

#[test]
fn pad_vias_rise_straight_up_from_their_columns() {
    for name in PAD_CELLS {
        let cell = build(name);
        let under = pad_metal1(&cell);
        let strips = rects_on(&cell, layers::METAL2);
        for column in under {
            let over = strips.iter().any(|s| s.x0 == column.x0 && s.x1 == column.x1);
            assert!(over, "{name}: no Metal2 strip of the column's own width rises from {column}");
        }
    }
}

#[test]
fn gate_pins_reach_the_left_edge_on_metal2() {
    for (name, gate) in [("bc_pad_clamp", "TRIG"), ("bc_vdd_pad_clamp", "TRIG"), ("bc_up_diode_x24", "TRIGB")] {
        let cell = build(name);
        let frame = cell.bbox().unwrap();
        let rects = pin(&cell, gate);
        let owner = cell.pins.iter().find(|p| p.name == gate).unwrap();
        assert_eq!(owner.metal, layers::METAL2, "{name}: {gate} is not on Metal2");
        assert!(rects.iter().any(|r| r.x0 == frame.x0), "{name}: {gate} does not reach the left edge");
    }
}
