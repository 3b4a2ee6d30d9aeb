//! Geometry core tests

use bcgen::cell::Cell;
use bcgen::geom::{grid_down, grid_up, nm, Placement, Point, Polygon, Rect};
use bcgen::layers;

#[test]
fn rectangles_take_any_two_corners() {
    assert_eq!(Rect::new(10, 20, 0, 5), Rect::new(0, 5, 10, 20));
    assert_eq!(Rect::new(0, 0, 10, 20).area(), 200);
}

#[test]
fn touching_is_not_overlapping() {
    let a = Rect::new(0, 0, 10, 10);
    assert!(!a.overlaps(&Rect::new(10, 0, 20, 10)));
    assert!(a.overlaps(&Rect::new(9, 9, 20, 20)));
    assert!(Rect::new(9, 9, 20, 20).overlaps(&a));
}

#[test]
fn distance_is_edge_to_edge() {
    let a = Rect::new(0, 0, 10, 10);
    assert_eq!(a.distance(&Rect::new(13, 0, 20, 10)), 3.0);
    assert_eq!(Rect::new(13, 0, 20, 10).distance(&a), 3.0);
    assert_eq!(a.distance(&Rect::new(13, 14, 20, 20)), 5.0);
    assert_eq!(a.distance(&Rect::new(5, 5, 20, 20)), 0.0);
}

#[test]
fn lengths_snap_to_the_grid() {
    assert_eq!(nm(0.122), 122);
    assert_eq!(grid_up(122), 125);
    assert_eq!(grid_up(125), 125);
    assert_eq!(grid_down(124), 120);
    assert_eq!(grid_down(-1), -5);
    assert!(!Rect::new(0, 0, 122, 10).on_grid());
}

#[test]
fn placements_turn_and_mirror_as_gds_does() {
    let point = Point::new(3, 1);
    let mut placement = Placement::at(100, 0);
    assert_eq!(placement.apply(point), Point::new(103, 1));
    placement.quarter_turns = 1;
    assert_eq!(placement.apply(point), Point::new(99, 3));
    placement.mirror_x = true;
    assert_eq!(placement.apply(point), Point::new(101, 3));
    let turned = Rect::new(0, 0, 10, 20).transformed(&Placement { origin: Point::new(0, 0), mirror_x: false, quarter_turns: 2 });
    assert_eq!(turned, Rect::new(-10, -20, 0, 0));
}

#[test]
fn polygons_know_their_area_and_box() {
    let ell = Polygon::new(vec![
        Point::new(0, 0),
        Point::new(20, 0),
        Point::new(20, 10),
        Point::new(10, 10),
        Point::new(10, 20),
        Point::new(0, 20),
    ]);
    assert_eq!(ell.doubled_area(), 600);
    assert!(ell.is_manhattan());
    assert_eq!(ell.bbox(), Rect::new(0, 0, 20, 20));
    assert!(!Polygon::new(vec![Point::new(0, 0), Point::new(10, 10), Point::new(0, 10)]).is_manhattan());
}

#[test]
fn mirrored_placements_put_every_point_where_a_mirror_does() {
    let points = [Point::new(3, 1), Point::new(-7, 5), Point::new(0, -4)];
    for mirror_x in [false, true] {
        for quarter_turns in 0..4 {
            let placement = Placement { origin: Point::new(100, 40), mirror_x, quarter_turns };
            let mirrored = placement.mirrored_x();
            println!("{placement:?} mirrored is {mirrored:?}");
            for point in points {
                assert_eq!(mirrored.apply(point), placement.apply(point).mirrored_x(), "{placement:?} on {point:?}");
            }
        }
    }
}

#[test]
fn mirrored_shapes_keep_their_size_and_winding() {
    let ell = Polygon::new(vec![
        Point::new(0, 10),
        Point::new(20, 10),
        Point::new(20, 20),
        Point::new(10, 20),
        Point::new(10, 30),
        Point::new(0, 30),
    ]);
    let mirrored = ell.mirrored_x();
    assert_eq!(mirrored.bbox(), Rect::new(0, -30, 20, -10));
    assert_eq!(mirrored.doubled_area(), ell.doubled_area());
    assert!(mirrored.points.contains(&Point::new(10, -20)));
    assert_eq!(Rect::new(0, 10, 20, 30).mirrored_x(), Rect::new(0, -30, 20, -10));
}

#[test]
fn rectangles_lose_exactly_the_area_of_a_hole() {
    let plate = Rect::new(0, 0, 100, 50);
    let cases = [
        (Rect::new(100, 0, 200, 50), 1, 5000),
        (Rect::new(95, 0, 200, 50), 1, 4750),
        (Rect::new(-10, -10, 110, 60), 0, 0),
        (Rect::new(40, 20, 60, 30), 4, 4800),
        (Rect::new(0, 40, 100, 80), 1, 4000),
        (Rect::new(-5, 10, 30, 20), 3, 4700),
    ];
    for (hole, count, area) in cases {
        let pieces = plate.without(&hole);
        println!("{plate} without {hole}: {pieces:?}");
        assert_eq!(pieces.len(), count, "{hole}");
        assert_eq!(pieces.iter().map(Rect::area).sum::<i64>(), area, "{hole}");
        for (index, piece) in pieces.iter().enumerate() {
            assert!(plate.contains(piece) && !piece.overlaps(&hole), "{piece} for {hole}");
            assert!(pieces[index + 1..].iter().all(|other| !piece.overlaps(other)), "{piece} overlaps a piece");
        }
    }
}

#[test]
fn repeated_shapes_are_dropped_and_the_rest_keep_their_order() {
    let ell = Polygon::new(vec![Point::new(0, 0), Point::new(20, 0), Point::new(20, 10), Point::new(10, 10), Point::new(10, 20), Point::new(0, 20)]);
    let mut cell = Cell::new("probe");
    cell.rect(layers::METAL1, Rect::new(0, 0, 10, 10));
    cell.rect(layers::METAL2, Rect::new(0, 0, 10, 10));
    cell.polygon(layers::METAL2, ell.clone());
    cell.rect(layers::METAL1, Rect::new(0, 0, 10, 10));
    cell.rect(layers::METAL1, Rect::new(0, 0, 10, 15));
    cell.polygon(layers::METAL2, ell.clone());
    let mut kept = cell.clone();
    kept.drop_duplicates();
    let wanted = [cell.shapes[0].clone(), cell.shapes[1].clone(), cell.shapes[2].clone(), cell.shapes[4].clone()];
    assert_eq!(kept.shapes, wanted);
}
