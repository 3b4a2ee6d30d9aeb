//! LEF abstract through lef21

use std::path::Path;

use lef21::{
    LefBlockClassType, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};
use rust_decimal::Decimal;

use crate::cell::{Cell, Geometry, PinUse};
use crate::geom::Rect;
use crate::layers;

fn micrometres(value: i64) -> Decimal {
    Decimal::new(value, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micrometres(r.x0), micrometres(r.y0)),
        LefPoint::new(micrometres(r.x1), micrometres(r.y1)),
    ))
}

/// The abstract of one flat block: its pins, and every other metal shape as an obstruction.
pub fn abstract_of(cell: &Cell) -> Result<LefMacro, String> {
    if !cell.instances.is_empty() {
        return Err(format!("{}: the LEF writer takes flat cells only", cell.name));
    }
    let outline = cell.outline.or_else(|| cell.bbox()).ok_or_else(|| format!("{} is empty", cell.name))?;
    if outline.x0 != 0 || outline.y0 != 0 {
        return Err(format!("{}: the outline must start at the origin, not at {outline}", cell.name));
    }
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None::<LefBlockClassType> });
    block.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: Default::default() });
    block.origin = Some(LefPoint::new(0, 0));
    block.size = Some((micrometres(outline.width()), micrometres(outline.height())));
    block.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);

    // pins
    for pin in &cell.pins {
        let geometries = LefLayerGeometries {
            layer_name: pin.metal.name.to_string(),
            geometries: pin.rects.iter().map(rect).collect(),
            ..Default::default()
        };
        block.pins.push(LefPin {
            name: pin.name.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(match pin.usage {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            ports: vec![LefPort { class: None, layers: vec![geometries] }],
            ..Default::default()
        });
    }

    // obstructions
    for &metal in layers::METALS {
        let covered: Vec<Rect> = cell.pins.iter().filter(|p| p.metal == metal).flat_map(|p| p.rects.clone()).collect();
        let mut blocked = Vec::new();
        for shape in cell.shapes_on(metal) {
            let bbox = shape.geometry.bbox();
            let is_pin = matches!(shape.geometry, Geometry::Rect(_)) && covered.iter().any(|c| c.contains(&bbox));
            if !is_pin {
                blocked.push(rect(&bbox));
            }
        }
        if !blocked.is_empty() {
            block.obs.push(LefLayerGeometries { layer_name: metal.name.to_string(), geometries: blocked, ..Default::default() });
        }
    }
    Ok(block)
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(abstract_of(cell)?);
    lib.save(path).map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}

pub fn read(path: &Path) -> Result<LefLibrary, String> {
    LefLibrary::open(path).map_err(|e| format!("cannot read {}: {e:?}", path.display()))
}
