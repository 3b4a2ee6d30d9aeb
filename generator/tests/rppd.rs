//! rppd drawer tests

use std::path::PathBuf;

use bcgen::cell::Cell;
use bcgen::cells;
use bcgen::devices::Tech;
use bcgen::geom::Rect;
use bcgen::layers;
use bcgen::parts;
use bcgen::rppd::{self, RppdRules};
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

/// True when two rectangles overlap or share an edge of some length, so that metal joins.
fn joined(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// Groups of Metal1 rectangles that touch, as lists of indices.
fn metal_groups(metal: &[Rect]) -> Vec<Vec<usize>> {
    let mut group: Vec<usize> = (0..metal.len()).collect();
    fn root(group: &mut Vec<usize>, i: usize) -> usize {
        let mut r = i;
        while group[r] != r {
            r = group[r];
        }
        group[i] = r;
        r
    }
    for i in 0..metal.len() {
        for j in i + 1..metal.len() {
            if joined(&metal[i], &metal[j]) {
                let (a, b) = (root(&mut group, i), root(&mut group, j));
                group[a] = b;
            }
        }
    }
    let mut found: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
    for i in 0..metal.len() {
        let r = root(&mut group, i);
        found.entry(r).or_default().push(i);
    }
    found.into_values().collect()
}

#[test]
fn trigger_bars_read_back_from_the_drawn_bodies() {
    let tech = Tech::new(&rules()).unwrap();
    let cell = cells::build("bc_test_rppd", &tech, &kit()).unwrap();
    let bodies = rects_on(&cell, layers::POLYRES);
    let salblock = rects_on(&cell, layers::SALBLOCK);
    assert_eq!(bodies.len(), parts::TRIGGER_BARS, "one PolyRes body for each bar");
    assert_eq!(salblock.len(), 1, "one SalBlock over the stack");

    // check each bar
    let mut total = 0;
    for (index, body) in bodies.iter().enumerate() {
        println!("bar {index}: {} x {} nm at {body}", body.height(), body.width());
        assert_eq!(body.height(), parts::TRIGGER_WIDTH, "bar {index} width");
        assert_eq!(body.width(), parts::TRIGGER_LENGTH, "bar {index} length");
        assert!(salblock[0].contains(body), "bar {index} lies outside the SalBlock");
        assert_eq!((salblock[0].x0, salblock[0].x1), (body.x0, body.x1), "bar {index}: SalBlock must end at the body");
        total += body.width();
    }
    println!("series length {total} nm");
    assert_eq!(total, 319_700);

    // compare with the schematic
    let schematic = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../cells/bc_test_rppd.spice")).unwrap();
    let wanted = format!(
        "rppd w={}u l={}u",
        parts::TRIGGER_WIDTH as f64 / 1000.0,
        parts::TRIGGER_LENGTH as f64 / 1000.0
    );
    assert_eq!(schematic.matches(&wanted).count(), parts::TRIGGER_BARS, "schematic bars of {wanted}");
}

#[test]
fn a_bar_below_the_rule_minimum_is_refused() {
    let rules = RppdRules::new(&rules()).unwrap();
    let mut cell = Cell::new("narrow");
    let error = rppd::rppd_bar(&mut cell, &rules, 0, 0, rules.width_min - 5, 10_000).unwrap_err();
    println!("narrow bar: {error}");
    assert!(error.contains("Rppd.a"), "{error}");
    assert!(cell.shapes.is_empty(), "a refused bar draws nothing");

    let error = rppd::rppd_series(&mut cell, &rules, 0, 0, rules.width_min - 5, 10_000, 3).unwrap_err();
    assert!(error.contains("Rppd.a"), "{error}");

    let error = rppd::rppd_bar(&mut cell, &rules, 0, 0, rules.width_min, rules.length_min - 5).unwrap_err();
    println!("short bar: {error}");
    assert!(error.contains("Rppd.e"), "{error}");

    assert!(rppd::rppd_bar(&mut cell, &rules, 0, 0, rules.width_min, rules.length_min).is_ok());
}

#[test]
fn jumpers_join_exactly_adjacent_heads() {
    let rules = RppdRules::new(&rules()).unwrap();
    for count in [1usize, 2, 3, 10] {
        let mut cell = Cell::new("series");
        let series = rppd::rppd_series(&mut cell, &rules, 0, 0, 500, 5_000, count).unwrap();
        assert_eq!(series.bars.len(), count);
        assert_eq!(series.jumpers.len(), count - 1);

        // group the drawn Metal1 and name the heads in each group
        let metal = rects_on(&cell, layers::METAL1);
        let heads: Vec<(usize, usize, Rect)> = series
            .bars
            .iter()
            .enumerate()
            .flat_map(|(bar, drawn)| (0..2).map(move |side| (bar, side, drawn.head_metal[side])))
            .collect();
        let mut pairs = Vec::new();
        let mut alone = Vec::new();
        for group in metal_groups(&metal) {
            let members: Vec<(usize, usize)> = heads
                .iter()
                .filter(|(_, _, head)| group.iter().any(|&i| metal[i].contains(head)))
                .map(|&(bar, side, _)| (bar, side))
                .collect();
            match members.as_slice() {
                [one] => alone.push(*one),
                [a, b] => pairs.push((*a, *b)),
                other => panic!("{count} bars: a Metal1 group joins the heads {other:?}"),
            }
        }
        println!("{count} bars: joined {pairs:?}, free {alone:?}");

        // check the pairs and the free ends
        assert_eq!(pairs.len(), count - 1);
        for ((bar_a, side_a), (bar_b, side_b)) in &pairs {
            assert_eq!(bar_a.abs_diff(*bar_b), 1, "a jumper skips a bar");
            assert_eq!(side_a, side_b, "a jumper crosses the resistor");
        }
        let exit_side = if count % 2 == 1 { 1 } else { 0 };
        let mut free = alone.clone();
        free.sort();
        let mut wanted = vec![(0, 0), (count - 1, exit_side)];
        wanted.sort();
        assert_eq!(free, wanted, "free heads");
        assert_eq!(series.ends, [series.bars[0].head_metal[0], series.bars[count - 1].head_metal[exit_side]]);
    }
}
