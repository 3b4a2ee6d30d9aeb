//! GDS writer and reader through gds21

use std::collections::BTreeMap;
use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::cell::{Cell, Geometry};
use crate::geom::{Placement, Point, Polygon, Rect};
use crate::layers;

#[derive(Debug)]
pub struct GdsIoError(pub String);

impl std::fmt::Display for GdsIoError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for GdsIoError {}

/// Fixed dates keep a rebuilt GDS equal to the last one.
fn fixed_dates() -> GdsDateTimes {
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("valid date");
    GdsDateTimes { modified: stamp, accessed: stamp }
}

fn coordinate(value: i64) -> Result<i32, GdsIoError> {
    i32::try_from(value).map_err(|_| GdsIoError(format!("coordinate {value} nm does not fit GDS")))
}

fn closed(points: &[Point]) -> Result<Vec<GdsPoint>, GdsIoError> {
    let mut xy = points
        .iter()
        .map(|p| Ok(GdsPoint::new(coordinate(p.x)?, coordinate(p.y)?)))
        .collect::<Result<Vec<_>, GdsIoError>>()?;
    if let Some(first) = xy.first().cloned() {
        xy.push(first);
    }
    Ok(xy)
}

fn to_struct(cell: &Cell) -> Result<GdsStruct, GdsIoError> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();

    // shapes
    for shape in &cell.shapes {
        let points = match &shape.geometry {
            Geometry::Rect(r) => r.points(),
            Geometry::Polygon(p) => p.points.clone(),
        };
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.number,
            datatype: shape.layer.datatype,
            xy: closed(&points)?,
            ..Default::default()
        }));
    }

    // labels
    for label in &cell.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(coordinate(label.at.x)?, coordinate(label.at.y)?),
            ..Default::default()
        }));
    }

    // instances
    for instance in &cell.instances {
        let placement = instance.placement;
        let strans = (placement.mirror_x || placement.quarter_turns % 4 != 0).then(|| GdsStrans {
            reflected: placement.mirror_x,
            angle: Some(90.0 * f64::from(placement.quarter_turns % 4)),
            ..Default::default()
        });
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(coordinate(placement.origin.x)?, coordinate(placement.origin.y)?),
            strans,
            ..Default::default()
        }));
    }
    Ok(structure)
}

/// Builds a library of `top` and every cell below it, leaves first.
pub fn library(top: &str, cells: &BTreeMap<String, Cell>) -> Result<GdsLibrary, GdsIoError> {
    let mut order = Vec::new();
    collect(top, cells, &mut order)?;
    let mut lib = GdsLibrary::new(top);
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for name in order {
        lib.structs.push(to_struct(&cells[&name])?);
    }
    Ok(lib)
}

fn collect(name: &str, cells: &BTreeMap<String, Cell>, order: &mut Vec<String>) -> Result<(), GdsIoError> {
    if order.iter().any(|n| n == name) {
        return Ok(());
    }
    let cell = cells.get(name).ok_or_else(|| GdsIoError(format!("cell {name} is placed but not built")))?;
    for instance in &cell.instances {
        collect(&instance.cell, cells, order)?;
    }
    order.push(name.to_string());
    Ok(())
}

pub fn write(top: &str, cells: &BTreeMap<String, Cell>, path: &Path) -> Result<(), GdsIoError> {
    let lib = library(top, cells)?;
    lib.save(path).map_err(|e| GdsIoError(format!("cannot write {}: {e:?}", path.display())))
}

/// Reads a GDS file back into cells; a layer outside the table or an unknown element is an error.
pub fn read(path: &Path) -> Result<BTreeMap<String, Cell>, GdsIoError> {
    let lib = GdsLibrary::load(path).map_err(|e| GdsIoError(format!("cannot read {}: {e:?}", path.display())))?;
    let mut cells = BTreeMap::new();
    for structure in &lib.structs {
        let mut cell = Cell::new(structure.name.clone());
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let layer = layers::by_number(b.layer, b.datatype)
                        .ok_or_else(|| GdsIoError(format!("unknown layer {}/{} in {}", b.layer, b.datatype, structure.name)))?;
                    let mut points: Vec<Point> = b.xy.iter().map(|p| Point::new(p.x.into(), p.y.into())).collect();
                    if points.len() > 1 && points.first() == points.last() {
                        points.pop();
                    }
                    cell.shapes.push(crate::cell::Shape { layer, geometry: as_geometry(points) });
                }
                GdsElement::GdsTextElem(t) => {
                    let layer = layers::by_number(t.layer, t.texttype)
                        .ok_or_else(|| GdsIoError(format!("unknown text layer {}/{}", t.layer, t.texttype)))?;
                    cell.label(t.string.clone(), layer, Point::new(t.xy.x.into(), t.xy.y.into()));
                }
                GdsElement::GdsStructRef(r) => {
                    let (mirror_x, turns) = match &r.strans {
                        Some(s) => (s.reflected, (s.angle.unwrap_or(0.0) / 90.0).round() as u8 % 4),
                        None => (false, 0),
                    };
                    let mut placement = Placement::at(r.xy.x.into(), r.xy.y.into());
                    placement.mirror_x = mirror_x;
                    placement.quarter_turns = turns;
                    cell.place(r.name.clone(), placement);
                }
                other => return Err(GdsIoError(format!("unexpected element in {}: {other:?}", structure.name))),
            }
        }
        cells.insert(cell.name.clone(), cell);
    }
    Ok(cells)
}

/// Four corners on axis-parallel edges make a rectangle; anything else stays a polygon.
fn as_geometry(points: Vec<Point>) -> Geometry {
    if points.len() == 4 {
        let bbox = Polygon::new(points.clone()).bbox();
        if points.iter().all(|p| (p.x == bbox.x0 || p.x == bbox.x1) && (p.y == bbox.y0 || p.y == bbox.y1))
            && Polygon::new(points.clone()).is_manhattan()
        {
            return Geometry::Rect(Rect::new(bbox.x0, bbox.y0, bbox.x1, bbox.y1));
        }
    }
    Geometry::Polygon(Polygon::new(points))
}
