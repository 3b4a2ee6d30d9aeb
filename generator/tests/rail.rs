//! MOS array and rail clamp tests

use std::path::PathBuf;

use bcgen::cell::{Cell, Geometry, PinUse};
use bcgen::cells;
use bcgen::devices::Tech;
use bcgen::geom::{nm, Placement, Point, Polygon, Rect};
use bcgen::layers;
use bcgen::mos::{self, Channel};
use bcgen::parts;
use bcgen::rail;
use bcgen::rules::Rules;

fn kit() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2")
}

fn rules() -> Rules {
    Rules::load(kit().parent().unwrap(), "ihp-sg13g2").unwrap()
}

fn rects_on(cell: &Cell, layer: layers::Layer) -> Vec<Rect> {
    cell.shapes_on(layer).map(|s| s.geometry.bbox()).collect()
}

fn rail_clamp() -> Cell {
    let tech = Tech::new(&rules()).unwrap();
    cells::build("bc_rail_clamp", &tech, &kit()).unwrap()
}

/// Joins rectangles of one row that touch or overlap along x.
fn merged_along_x(rects: &[Rect]) -> Vec<Rect> {
    let mut sorted = rects.to_vec();
    sorted.sort();
    let mut merged: Vec<Rect> = Vec::new();
    for r in sorted {
        match merged.last_mut() {
            Some(last) if last.y0 == r.y0 && last.y1 == r.y1 && r.x0 <= last.x1 => *last = last.union(&r),
            _ => merged.push(r),
        }
    }
    merged
}

#[test]
fn mos_array_sizes_read_back_from_the_drawn_shapes() {
    let tech = Tech::new(&rules()).unwrap();
    let (width, length) = (nm(10.0), nm(0.13));
    let mut cell = Cell::new("mos_probe");
    let array = mos::mos_array(&mut cell, &tech, Channel::N, width, length, 25).unwrap();

    // find the Activ and the gates that cross it
    let activ = rects_on(&cell, layers::ACTIV);
    assert_eq!(activ, vec![array.activ]);
    assert_eq!(activ[0].height(), width);
    let gates: Vec<Rect> = rects_on(&cell, layers::GATPOLY)
        .into_iter()
        .filter(|g| g.overlaps(&activ[0]) && g.y0 < activ[0].y0 && g.y1 > activ[0].y1)
        .collect();
    println!("{} gates over Activ {}", gates.len(), activ[0]);
    assert_eq!(gates.len(), 25);
    for gate in &gates {
        assert_eq!(gate.x1.min(activ[0].x1) - gate.x0.max(activ[0].x0), length, "gate {gate}");
    }

    // check that sources and drains alternate
    assert_eq!((array.sources.len(), array.drains.len()), (13, 13));
    for (index, drain) in array.drains.iter().enumerate() {
        assert!(array.sources[index].x1 < drain.x0, "drain {drain} is not right of its source");
        if let Some(next) = array.sources.get(index + 1) {
            assert!(drain.x1 < next.x0, "drain {drain} is not left of the next source");
        }
    }

    // try one finger
    let mut single = Cell::new("mos_probe");
    let array = mos::mos_array(&mut single, &tech, Channel::N, width, length, 1).unwrap();
    assert_eq!((array.sources.len(), array.drains.len()), (1, 1));
}

#[test]
fn mos_array_sizes_past_a_limit_are_refused() {
    let rules = rules();
    let tech = Tech::new(&rules).unwrap();
    let gate_length = rules.nm("Gat.a").unwrap();
    let contact_width = rules.nm("Act.a").unwrap().max(rules.nm("Cnt.a").unwrap() + 2 * rules.nm("Cnt.c").unwrap());
    let cases = [
        (nm(10.0), gate_length, 0, "finger"),
        (nm(10.0), gate_length - 5, 25, "Gat.a"),
        (contact_width - 5, gate_length, 25, "contact"),
    ];
    for (width, length, fingers, cause) in cases {
        let mut cell = Cell::new("mos_probe");
        let error = match mos::mos_array(&mut cell, &tech, Channel::N, width, length, fingers) {
            Ok(_) => panic!("{fingers} fingers of {width} x {length} nm were drawn"),
            Err(error) => error,
        };
        println!("refused: {error}");
        assert!(error.contains(cause), "{error}");
        assert!(cell.shapes.is_empty());
    }
}

#[test]
fn the_rail_clamp_is_two_pad_pitches_wide_and_its_rails_abut() {
    let cell = rail_clamp();
    let pitch = cells::pad_pitch(&kit()).unwrap();
    assert_eq!(cell.outline, Some(Rect::new(0, 0, 2 * pitch, cells::RAIL_CLAMP_HEIGHT)));

    for (name, metal) in [("VSS", layers::METAL2), ("TRIG", layers::METAL2), ("VDD", layers::METAL2)] {
        let pin = cell.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no {name} pin"));
        assert_eq!(pin.metal, metal, "{name}");
        let spans = merged_along_x(&pin.rects);
        println!("{name} rail: {spans:?}");
        assert_eq!(spans.len(), 1, "{name} breaks between the halves");
        assert_eq!((spans[0].x0, spans[0].x1), (0, 2 * pitch), "{name} must run edge to edge");
    }
}

#[test]
fn the_rail_clamp_keeps_its_mims_in_the_band_and_metal3_and_metal4_free() {
    let cell = rail_clamp();
    let outline = cell.outline.unwrap();

    // check the two MIMs
    let mims = rects_on(&cell, layers::MIM);
    println!("MIM shapes: {mims:?}");
    assert_eq!(mims.len(), 2);
    for mim in &mims {
        assert_eq!((mim.width(), mim.height()), (rail::MIM_SIDE, rail::MIM_SIDE));
        assert!(mim.y0 >= outline.y0 && mim.y1 <= outline.y1, "MIM {mim} leaves the band");
    }

    // Allow only via landings on Metal3 and Metal4, because the macro's straps run there.
    for layer in [layers::METAL3, layers::METAL4] {
        let landings = rects_on(&cell, layer);
        println!("{} landings on {layer}", landings.len());
        for r in landings {
            assert!(r.width() <= 3_000 && r.height() <= 3_000, "{layer} {r} is more than a landing");
        }
    }
}

#[test]
fn every_via1_cut_of_the_rail_clamp_lands_on_metal1_by_the_rule() {
    let rules = rules();
    let (enclosure, endcap) = (rules.nm("V1.c").unwrap(), rules.nm("V1.c1").unwrap());
    let cell = rail_clamp();
    let metal = rects_on(&cell, layers::METAL1);
    let cuts = rects_on(&cell, layers::VIA1);
    println!("{} Via1 cuts", cuts.len());
    assert!(!cuts.is_empty());

    for cut in &cuts {
        // measure each side against the Metal1 that holds the cut
        let holders: Vec<&Rect> = metal.iter().filter(|m| m.contains(cut)).collect();
        assert!(!holders.is_empty(), "Via1 {cut} sits on no single Metal1 rectangle");
        let left = holders.iter().map(|m| cut.x0 - m.x0).max().unwrap();
        let right = holders.iter().map(|m| m.x1 - cut.x1).max().unwrap();
        let bottom = holders.iter().map(|m| cut.y0 - m.y0).max().unwrap();
        let top = holders.iter().map(|m| m.y1 - cut.y1).max().unwrap();

        assert!(left.min(right).min(bottom).min(top) >= enclosure, "V1.c on {cut}");
        let ends = (left >= endcap && right >= endcap) || (bottom >= endcap && top >= endcap);
        assert!(ends, "V1.c1 on {cut}: {left} {right} {bottom} {top} nm");
    }
}

#[test]
fn the_rail_clamp_pins_do_not_cover_one_another() {
    let cell = rail_clamp();
    for first in &cell.pins {
        for second in cell.pins.iter().filter(|p| p.name != first.name) {
            for a in &first.rects {
                for b in &second.rects {
                    assert!(!a.overlaps(b), "{} {a} overlaps {} {b}", first.name, second.name);
                }
            }
        }
    }

    // every VSS via lies inside the VSS pin, so a strap on Metal2 meets the sources' rail
    let vss = &cell.pins.iter().find(|p| p.name == "VSS").unwrap().rects;
    let under = rects_on(&cell, layers::VIA1).into_iter().filter(|v| vss.iter().any(|r| r.contains(v))).count();
    println!("{under} Via1 cuts join the VSS rails");
    assert!(under > 100, "only {under} Via1 cuts join the VSS rails");
}

#[test]
fn flipping_a_ringed_array_mirrors_polygons_labels_pins_and_instances_too() {
    let tech = Tech::new(&rules()).unwrap();
    let mut part = parts::ringed_mos(&tech, Channel::N, nm(10.0), nm(0.13), 2).unwrap();

    // add one of each kind beside the rectangles
    let ell = Polygon::new(vec![
        Point::new(0, 1000),
        Point::new(2000, 1000),
        Point::new(2000, 1500),
        Point::new(500, 1500),
        Point::new(500, 3000),
        Point::new(0, 3000),
    ]);
    part.cell.polygon(layers::METAL2, ell.clone());
    part.cell.port("PROBE", PinUse::Signal, layers::METAL2, &[Rect::new(0, 1000, 500, 3000)]);
    part.cell.place("leaf", Placement { origin: Point::new(300, 700), mirror_x: false, quarter_turns: 1 });
    let before = part.cell.clone();
    let (outer, gate) = (part.outer, part.array.gate_metal);
    let flipped = rail::flipped(part);
    let after = &flipped.cell;

    // compare each shape, label, pin and instance with its mirror
    assert_eq!(after.shapes.len(), before.shapes.len());
    for (old, new) in before.shapes.iter().zip(&after.shapes) {
        let wanted = match &old.geometry {
            Geometry::Rect(r) => Geometry::Rect(r.mirrored_x()),
            Geometry::Polygon(p) => Geometry::Polygon(p.mirrored_x()),
        };
        assert_eq!(new.geometry, wanted, "{} shape {:?} was not mirrored", old.layer, old.geometry);
    }
    let polygon = after.shapes.iter().find_map(|s| match &s.geometry {
        Geometry::Polygon(p) => Some(p.clone()),
        Geometry::Rect(_) => None,
    });
    println!("polygon after the flip: {polygon:?}");
    assert_eq!(polygon.map(|p| p.bbox()), Some(Rect::new(0, -3000, 2000, -1000)));
    assert_eq!(after.labels[0].at, Point::new(250, -2000));
    assert_eq!(after.pins[0].rects, vec![Rect::new(0, -3000, 500, -1000)]);
    let leaf = Point::new(40, 10);
    assert_eq!(after.instances[0].placement.apply(leaf), before.instances[0].placement.apply(leaf).mirrored_x());
    assert_eq!((flipped.outer, flipped.array.gate_metal), (outer.mirrored_x(), gate.mirrored_x()));
}
