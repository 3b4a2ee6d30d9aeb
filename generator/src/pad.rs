//! Pad device cells

use crate::cell::{Cell, PinUse};
use crate::geom::Rect;
use crate::layers::*;
use crate::mos::{Back, Channel, MosArray};
use crate::parts::{ringed_mos_with_tab, via1_in, Kit, GATE_TAB};

/// Height of the Metal2 bus that joins a group of columns (nm).
pub const BUS_HEIGHT: i64 = 1_000;

/// Devices of one pad (fingers, width of each in nm, length in nm).
pub const LOCAL_CLAMP: (usize, i64, i64) = (5, 10_000, 130);
pub const VDD_PAD_CLAMP: (usize, i64, i64) = (3, 10_000, 130);
pub const UP_DIODE: (usize, i64, i64) = (24, 5_000, 180);

/// A MOS array in its tap ring with its gate reached on Metal2 at the cell's left edge.
struct Device {
    cell: Cell,
    array: MosArray,
    ring: Vec<Rect>,
    outer: Rect,
    gate_pin: Rect,
}

fn device(kit: &Kit, name: &str, channel: Channel, size: (usize, i64, i64)) -> Result<Device, String> {
    let (fingers, width, length) = size;
    let tech = kit.tech;
    let back = &kit.back;
    let ringed = ringed_mos_with_tab(tech, channel, width, length, fingers, GATE_TAB)?;
    let mut cell = ringed.cell;
    cell.name = name.to_string();

    // gate out over the ring's left side
    let gate = ringed.array.gate_metal;
    let landing = Rect::new(gate.x0, gate.y0, ringed.array.activ.x0 - back.metal_space, gate.y1);
    via1_in(&mut cell, back, landing);
    let left = cell.bbox().map_or(ringed.outer.x0, |frame| frame.x0);
    let gate_pin = Rect::new(left, gate.y0, landing.x1, gate.y1);
    cell.rect(METAL2, gate_pin);
    Ok(Device { cell, array: ringed.array, ring: ringed.ring, outer: ringed.outer, gate_pin })
}

/// Metal2 strips over `columns` joined by a bus above (`up`) or below the ring.
fn columns_to_bus(cell: &mut Cell, back: &Back, columns: &[Rect], outer: Rect, up: bool) -> Rect {
    let left = columns.iter().map(|c| c.x0).min().expect("a bus joins at least one column");
    let right = columns.iter().map(|c| c.x1).max().expect("a bus joins at least one column");
    let bus = if up {
        Rect::new(left, outer.y1, right, outer.y1 + BUS_HEIGHT)
    } else {
        Rect::new(left, outer.y0 - BUS_HEIGHT, right, outer.y0)
    };
    for column in columns {
        via1_in(cell, back, *column);
        let strip = if up {
            Rect::new(column.x0, column.y0, column.x1, bus.y1)
        } else {
            Rect::new(column.x0, bus.y0, column.x1, column.y1)
        };
        cell.rect(METAL2, strip);
    }
    cell.rect(METAL2, bus);
    bus
}

/// Sources up to the ring's top side on Metal1.
fn columns_to_ring(cell: &mut Cell, columns: &[Rect], ring: &[Rect]) {
    for column in columns {
        cell.rect(METAL1, Rect::new(column.x0, column.y0, column.x1, ring[1].y0));
    }
}

/// The local clamp: drains on PAD above, sources and bulk on the ptap ring (VSS), gate on TRIG.
pub fn pad_clamp(kit: &Kit) -> Result<Cell, String> {
    let mut part = device(kit, "bc_pad_clamp", Channel::N, LOCAL_CLAMP)?;
    columns_to_ring(&mut part.cell, &part.array.sources, &part.ring);
    let pad = columns_to_bus(&mut part.cell, &kit.back, &part.array.drains, part.outer, true);
    part.cell.port("PAD", PinUse::Signal, METAL2, &[pad]);
    part.cell.port("TRIG", PinUse::Signal, METAL2, &[part.gate_pin]);
    part.cell.port("VSS", PinUse::Ground, METAL1, &part.ring);
    Ok(part.cell)
}

/// The VDD-to-pad clamp: the outer columns on VDD above, the inner ones on PAD below, bulk on the ptap
/// ring (VSS), gate on TRIG.
pub fn vdd_pad_clamp(kit: &Kit) -> Result<Cell, String> {
    let mut part = device(kit, "bc_vdd_pad_clamp", Channel::N, VDD_PAD_CLAMP)?;
    let vdd = columns_to_bus(&mut part.cell, &kit.back, &part.array.sources, part.outer, true);
    let pad = columns_to_bus(&mut part.cell, &kit.back, &part.array.drains, part.outer, false);
    part.cell.port("VDD", PinUse::Power, METAL2, &[vdd]);
    part.cell.port("TRIG", PinUse::Signal, METAL2, &[part.gate_pin]);
    part.cell.port("PAD", PinUse::Signal, METAL2, &[pad]);
    part.cell.port("VSS", PinUse::Ground, METAL1, &part.ring);
    Ok(part.cell)
}

/// The pad-to-VDD PMOS of 24 fingers with shared drains: drains on PAD above, sources on the ntap ring
/// (VDD), gate on TRIGB.
pub fn up_diode_x24(kit: &Kit) -> Result<Cell, String> {
    let mut part = device(kit, "bc_up_diode_x24", Channel::P, UP_DIODE)?;
    columns_to_ring(&mut part.cell, &part.array.sources, &part.ring);
    let pad = columns_to_bus(&mut part.cell, &kit.back, &part.array.drains, part.outer, true);
    part.cell.port("PAD", PinUse::Signal, METAL2, &[pad]);
    part.cell.port("VDD", PinUse::Power, METAL1, &part.ring);
    part.cell.port("TRIGB", PinUse::Signal, METAL2, &[part.gate_pin]);
    Ok(part.cell)
}
