//! Rail clamp halves

use crate::cell::{Cell, PinUse};
use crate::devices::{self, TapKind};
use crate::geom::{cut_array, Rect};
use crate::layers::*;
use crate::mim;
use crate::mos::{Back, Channel};
use crate::parts::{ringed_mos, ringed_mos_with_tab, via1_in, Kit, RingedMos, GATE_TAB, RING_WIDTH, TRIGGER_BARS, TRIGGER_LENGTH, TRIGGER_WIDTH};
use crate::rppd;

/// Clamp fingers of each half (nm), as the schematic gives them.
pub const CLAMP_FINGERS: usize = 25;
pub const CLAMP_WIDTH: i64 = 10_000;
pub const CLAMP_LENGTH: i64 = 130;

/// Trigger inverter devices, one finger each (nm).
pub const INVERTER_WIDTH: i64 = 10_000;
pub const INVERTER_LENGTH: i64 = 130;

/// Rails of each half, shared with its neighbour at the side edges (nm).
pub const RAIL_HEIGHT: i64 = 1_000;

/// Height of the VSS rails below the clamp's ring (nm).
pub const VSS_BELOW: i64 = 1_000;

/// Space kept between blocks of one half (nm).
pub const BLOCK_GAP: i64 = 1_000;

/// Side of the cap_cmim in each half (nm); the resistor's bars are those of bc_test_rppd.
pub const MIM_SIDE: i64 = 36_500;

/// Room left of the MIM's bottom plate for the Metal5 landings of VDD and TRIG (nm).
pub const LANDING_ROOM: i64 = 2_300;
pub const LANDING_GAP: i64 = 500;

/// Space from the bottom plate to the right edge of the half (nm).
pub const MIM_EDGE: i64 = 1_300;

/// Metal1 route that brings TRIG up from its rail at the left edge of each half (nm).
pub const ROUTE_X0: i64 = 200;
pub const ROUTE_WIDTH: i64 = 500;

/// Which half of the pair: the left holds the trigger resistor, the right the inverter.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Half {
    Left,
    Right,
}

/// Moves every shape of `part` by (dx, dy) into `cell`.
fn merge(cell: &mut Cell, mut part: Cell, dx: i64, dy: i64) {
    part.translate(dx, dy);
    cell.shapes.extend(part.shapes);
}

/// The same ringed array mirrored about y = 0, which puts its gate bus at the top.
pub fn flipped(mut part: RingedMos) -> RingedMos {
    let mirror = |r: &Rect| r.mirrored_x();
    part.cell.mirror_x();
    let array = &mut part.array;
    array.activ = mirror(&array.activ);
    array.gate_metal = mirror(&array.gate_metal);
    array.outline = mirror(&array.outline);
    for column in array.sources.iter_mut().chain(array.drains.iter_mut()) {
        *column = mirror(column);
    }
    for side in &mut part.ring {
        *side = mirror(side);
    }
    part.outer = mirror(&part.outer);
    part
}

/// Strips of Metal2 over each column, joined to the metal below by a line of Via1.
fn columns_up(cell: &mut Cell, back: &Back, columns: &[Rect]) -> Vec<Rect> {
    let mut strips = Vec::new();
    for column in columns {
        let area = Rect::new(column.x0, column.y0 + back.via1_endcap, column.x1, column.y1 - back.via1_endcap);
        let cuts = cut_array(area, back.via1_size, back.via1_space, back.via1_array_space, back.via1_array_count);
        cell.rects(VIA1, &cuts);
        cell.rect(METAL2, *column);
        strips.push(*column);
    }
    strips
}

/// One half of bc_rail_clamp, one pad pitch wide.
pub fn half(kit: &Kit, side: Half, height: i64) -> Result<Cell, String> {
    let tech = kit.tech;
    let back = &kit.back;
    let width = kit.pitch;
    let mut cell = Cell::new(match side {
        Half::Left => "bc_rail_clamp_left",
        Half::Right => "bc_rail_clamp_right",
    });

    // clamp fingers, turned over so that the sources meet the ring's bottom side on the VSS rails
    let clamp = flipped(ringed_mos_with_tab(tech, Channel::N, CLAMP_WIDTH, CLAMP_LENGTH, CLAMP_FINGERS, GATE_TAB)?);
    let dx = ROUTE_X0 + ROUTE_WIDTH + BLOCK_GAP - clamp.outer.x0;
    let dy = VSS_BELOW - clamp.outer.y0;
    let clamp_outer = clamp.outer.shifted(dx, dy);
    let ring: Vec<Rect> = clamp.ring.iter().map(|r| r.shifted(dx, dy)).collect();
    let ring_bottom = *ring.iter().min_by_key(|r| r.y0).expect("a ring has sides");
    let sources: Vec<Rect> = clamp.array.sources.iter().map(|r| r.shifted(dx, dy)).collect();
    let drains: Vec<Rect> = clamp.array.drains.iter().map(|r| r.shifted(dx, dy)).collect();
    let gate = clamp.array.gate_metal.shifted(dx, dy);
    let activ = clamp.array.activ.shifted(dx, dy);
    merge(&mut cell, clamp.cell, dx, dy);

    // VSS rails on Metal1 and Metal2 under the ring's bottom side, joined by Via1 along their length
    // Keep the cuts half an array space from the side edges, where the next half's cuts meet them.
    let vss_rail = Rect::new(0, 0, width, ring_bottom.y1);
    cell.rect(METAL1, vss_rail);
    cell.rect(METAL2, vss_rail);
    let edge = crate::geom::grid_up(back.via1_array_space / 2);
    via1_in(&mut cell, back, vss_rail.grown_xy(-edge, 0));

    // sources down into the ring
    for source in &sources {
        cell.rect(METAL1, Rect::new(source.x0, ring_bottom.y1, source.x1, source.y1));
    }

    // drains up to the VDD rail, and the TRIG rail above it
    let vdd_rail = Rect::new(0, clamp_outer.y1 + BLOCK_GAP / 2, width, clamp_outer.y1 + BLOCK_GAP / 2 + RAIL_HEIGHT);
    let trig_rail = Rect::new(0, vdd_rail.y1 + BLOCK_GAP / 2, width, vdd_rail.y1 + BLOCK_GAP / 2 + RAIL_HEIGHT);
    cell.rect(METAL2, vdd_rail);
    cell.rect(METAL2, trig_rail);
    for strip in columns_up(&mut cell, back, &drains) {
        cell.rect(METAL2, Rect::new(strip.x0, strip.y0, strip.x1, vdd_rail.y1));
    }

    // gate out at its tab to the TRIG route, which rises to the TRIG rail
    let landing = Rect::new(gate.x0, gate.y0, activ.x0 - back.metal_space, gate.y1);
    via1_in(&mut cell, back, landing);
    cell.rect(METAL2, Rect::new(ROUTE_X0, gate.y0, landing.x1, gate.y1));
    via1_in(&mut cell, back, Rect::new(ROUTE_X0, gate.y0, ROUTE_X0 + ROUTE_WIDTH, gate.y1));
    via1_in(&mut cell, back, Rect::new(ROUTE_X0, trig_rail.y0, ROUTE_X0 + ROUTE_WIDTH, trig_rail.y1));
    let route_bottom = gate.y0;
    let above = trig_rail.y1 + BLOCK_GAP;

    // block above the VDD rail
    let (block_top, trigb) = match side {
        Half::Right => {
            let inverter = inverter(&mut cell, kit, Rect::new(clamp_outer.x0, above, width, height), vdd_rail, clamp_outer)?;
            (inverter.gate_line.y1, Some(inverter.output))
        }
        Half::Left => {
            let region = Rect::new(clamp_outer.x0, above, width, height);
            (resistor(&mut cell, kit, region, clamp_outer)?.y1, None)
        }
    };

    // trigger capacitor
    capacitor(&mut cell, kit, width, height, trig_rail, vdd_rail)?;
    cell.rect(METAL1, Rect::new(ROUTE_X0, route_bottom, ROUTE_X0 + ROUTE_WIDTH, block_top.max(trig_rail.y1)));

    // pins
    cell.port("VSS", PinUse::Ground, METAL2, &[vss_rail]);
    cell.port("TRIG", PinUse::Signal, METAL2, &[trig_rail]);
    cell.port("VDD", PinUse::Power, METAL2, &[vdd_rail]);
    if let Some(output) = trigb {
        cell.port("TRIGB", PinUse::Signal, METAL2, &[output]);
    }
    cell.outline = Some(Rect::new(0, 0, width, height));
    Ok(cell)
}

/// The two halves side by side, left at the origin.
pub fn pair(kit: &Kit, height: i64) -> Result<Cell, String> {
    let mut cell = Cell::new("bc_rail_clamp");
    for (index, side) in [Half::Left, Half::Right].into_iter().enumerate() {
        let mut part = half(kit, side, height)?;
        let dx = index as i64 * kit.pitch;
        part.translate(dx, 0);
        cell.shapes.extend(part.shapes.iter().filter(|s| !is_pin(s.layer)).cloned());
        for pin in &part.pins {
            cell.port(&pin.name, pin.usage, pin.metal, &pin.rects);
        }
    }
    cell.outline = Some(Rect::new(0, 0, 2 * kit.pitch, height));
    Ok(cell)
}

fn is_pin(layer: Layer) -> bool {
    layer.purpose == "pin"
}

/// Where the inverter joins the rest of its half.
struct Inverter {
    /// Metal2 line that joins both gates and reaches the TRIG route.
    gate_line: Rect,
    /// Metal2 stub of TRIGB at the top edge.
    output: Rect,
}

/// The TRIGB inverter in `area`: an NMOS finger in a ptap ring and a PMOS finger in an ntap ring.
fn inverter(cell: &mut Cell, kit: &Kit, area: Rect, vdd_rail: Rect, clamp_outer: Rect) -> Result<Inverter, String> {
    let tech = kit.tech;
    let back = &kit.back;
    let nmos = ringed_mos(tech, Channel::N, INVERTER_WIDTH, INVERTER_LENGTH, 1)?;
    let pmos = ringed_mos(tech, Channel::P, INVERTER_WIDTH, INVERTER_LENGTH, 1)?;

    // align both arrays, the NMOS ring on the left edge of the area
    let n_dx = area.x0 - nmos.outer.x0;
    let n_dy = area.y0 - nmos.outer.y0.min(pmos.outer.y0);
    let p_dx = n_dx + nmos.outer.x1 + 2 * BLOCK_GAP - pmos.outer.x0;
    let p_dy = n_dy;
    let n_outer = nmos.outer.shifted(n_dx, n_dy);
    let p_outer = pmos.outer.shifted(p_dx, p_dy);
    if p_outer.x1 > area.x1 || p_outer.y1.max(n_outer.y1) + BLOCK_GAP + RAIL_HEIGHT > area.y1 {
        return Err(format!("the inverter does not fit in {area}"));
    }
    let n_source = nmos.array.sources[0].shifted(n_dx, n_dy);
    let n_drain = nmos.array.drains[0].shifted(n_dx, n_dy);
    let n_gate = nmos.array.gate_metal.shifted(n_dx, n_dy);
    let n_ring: Vec<Rect> = nmos.ring.iter().map(|r| r.shifted(n_dx, n_dy)).collect();
    let p_source = pmos.array.sources[0].shifted(p_dx, p_dy);
    let p_drain = pmos.array.drains[0].shifted(p_dx, p_dy);
    let p_gate = pmos.array.gate_metal.shifted(p_dx, p_dy);
    let p_ring: Vec<Rect> = pmos.ring.iter().map(|r| r.shifted(p_dx, p_dy)).collect();
    merge(cell, nmos.cell, n_dx, n_dy);
    merge(cell, pmos.cell, p_dx, p_dy);

    // sources to their rings
    cell.rect(METAL1, Rect::new(n_source.x0, n_source.y0, n_source.x1, n_ring[1].y0));
    cell.rect(METAL1, Rect::new(p_source.x0, p_source.y0, p_source.x1, p_ring[1].y0));

    // NMOS ring down to the clamp's ring, under the VDD rail
    let bridge_x0 = n_ring[0].x0.max(clamp_outer.x0);
    cell.rect(METAL1, Rect::new(bridge_x0, clamp_outer.y1 - RING_WIDTH, bridge_x0 + 2 * RING_WIDTH, n_ring[0].y1));

    // PMOS ring down to the VDD rail on Metal1, under the TRIG rail
    let tap_x0 = p_ring[0].x0 + RING_WIDTH;
    let tap_x1 = p_ring[0].x0 + 3 * RING_WIDTH;
    cell.rect(METAL1, Rect::new(tap_x0, vdd_rail.y0, tap_x1, p_ring[0].y1));
    via1_in(cell, back, Rect::new(tap_x0, vdd_rail.y0, tap_x1, vdd_rail.y1));

    // gates to the TRIG route
    for gate in [n_gate, p_gate] {
        let cuts = cut_array(
            Rect::new(gate.x0 + back.via1_endcap, gate.y0, gate.x1 - back.via1_endcap, gate.y1),
            back.via1_size,
            back.via1_space,
            back.via1_array_space,
            back.via1_array_count,
        );
        if cuts.is_empty() {
            return Err(format!("the inverter gate contact {gate} holds no Via1"));
        }
        cell.rects(VIA1, &cuts);
    }
    let gate_line = Rect::new(ROUTE_X0, n_gate.y0, p_gate.x1, n_gate.y1);
    cell.rect(METAL2, gate_line);
    via1_in(cell, back, Rect::new(ROUTE_X0, n_gate.y0 - ROUTE_WIDTH, ROUTE_X0 + ROUTE_WIDTH, n_gate.y1));

    // drains up to TRIGB
    let top = n_outer.y1.max(p_outer.y1) + BLOCK_GAP / 2;
    for drain in [n_drain, p_drain] {
        columns_up(cell, back, &[drain]);
        cell.rect(METAL2, Rect::new(drain.x0, drain.y0, drain.x1, top + RAIL_HEIGHT));
    }
    cell.rect(METAL2, Rect::new(n_drain.x0, top, p_drain.x1, top + RAIL_HEIGHT));
    let output = Rect::new(n_drain.x1 + BLOCK_GAP, top, n_drain.x1 + BLOCK_GAP + RAIL_HEIGHT, area.y1);
    cell.rect(METAL2, output);
    Ok(Inverter { gate_line, output })
}

/// The trigger resistor in a ptap ring at the lower left of `region`; returns the Metal2 line to the TRIG route.
fn resistor(cell: &mut Cell, kit: &Kit, region: Rect, clamp_outer: Rect) -> Result<Rect, String> {
    let tech = kit.tech;
    let back = &kit.back;
    let ring_width = RING_WIDTH;
    let mut part = Cell::new("part");
    let series = rppd::rppd_series(&mut part, &kit.rppd, 0, 0, TRIGGER_WIDTH, TRIGGER_LENGTH, TRIGGER_BARS)?;
    let inner = series.outline.grown(kit.rppd.tie_space(tech.psd_pwell_enclosure));
    let ring = devices::tap_ring(&mut part, tech, inner, ring_width, TapKind::Substrate);
    let outer = inner.grown(ring_width);
    let dx = region.x0 - outer.x0;
    let dy = region.y0 - outer.y0;
    if outer.width() > region.width() || outer.height() > region.height() {
        return Err(format!("the trigger resistor ({} x {} nm) does not fit in {region}", outer.width(), outer.height()));
    }
    let ends = [series.ends[0].shifted(dx, dy), series.ends[1].shifted(dx, dy)];
    let ring: Vec<Rect> = ring.iter().map(|r| r.shifted(dx, dy)).collect();
    merge(cell, part, dx, dy);

    // far end to the ring
    let left = ring[2];
    cell.rect(METAL1, Rect::new(left.x1 - ring_width, ends[1].y0, ends[1].x1, ends[1].y1));

    // ring down to the clamp's ring, under the VDD rail
    cell.rect(METAL1, Rect::new(clamp_outer.x0, clamp_outer.y1 - ring_width, clamp_outer.x0 + 2 * ring_width, ring[0].y1));

    // near end out over the ring to the TRIG route
    let landing = Rect::new(ends[0].x0, ends[0].y0, ends[0].x1, ends[0].y1);
    via1_in(cell, back, landing);
    let line = Rect::new(ROUTE_X0, landing.y0, landing.x1, landing.y1);
    cell.rect(METAL2, line);
    via1_in(cell, back, Rect::new(ROUTE_X0, landing.y0, ROUTE_X0 + ROUTE_WIDTH, landing.y1));
    Ok(line)
}

/// The half's cap_cmim against the right edge: bottom plate on VDD, top plate on TRIG, each reached by a
/// stack from its Metal2 rail at the plate's left side.
fn capacitor(cell: &mut Cell, kit: &Kit, width: i64, height: i64, trig_rail: Rect, vdd_rail: Rect) -> Result<(), String> {
    let rules = &kit.mim;
    let mut part = Cell::new("part");
    let drawn = mim::cap_cmim(&mut part, rules, MIM_SIDE, MIM_SIDE)?;
    let dx = width - MIM_EDGE - drawn.bottom_plate.x1;
    let dy = -drawn.bottom_plate.y0;
    let plate = drawn.bottom_plate.shifted(dx, dy);
    let top = drawn.top_plate.shifted(dx, dy);
    if plate.height() > height {
        return Err(format!("the cap_cmim's bottom plate ({} nm) is taller than the half ({height} nm)", plate.height()));
    }
    merge(cell, part, dx, dy);

    // bottom plate down to the VDD rail
    let tab = Rect::new(plate.x0 - LANDING_ROOM, vdd_rail.y0, plate.x0, vdd_rail.y1);
    cell.rect(METAL5, tab);
    kit.back.stack(cell, Rect::new(tab.x0, tab.y0, plate.x0 - LANDING_GAP, tab.y1), 1, 4);

    // top plate down to the TRIG rail through a Metal5 island
    // TopMetal1 must enclose TopVia1 by TV1.d, so the island's cut sits that far above the rail's bottom.
    let island = Rect::new(plate.x0 - LANDING_ROOM, trig_rail.y0, plate.x0 - LANDING_GAP, trig_rail.y1);
    kit.back.stack(cell, island, 1, 4);
    let centre = (island.x0 + island.x1) / 2;
    let cut_y0 = trig_rail.y0 + rules.topmetal1_cut_enclosure;
    let cut = Rect::new(centre - rules.cut_size / 2, cut_y0, centre - rules.cut_size / 2 + rules.cut_size, cut_y0 + rules.cut_size);
    if cut.y1 + rules.metal5_cut_enclosure > island.y1 {
        return Err(format!("the TopVia1 cut {cut} does not fit on the TRIG island {island}"));
    }
    cell.rect(TOPVIA1, cut);
    let bridge_top = (cut.y1 + rules.topmetal1_cut_enclosure).max(trig_rail.y0 + rules.topmetal1_width);
    cell.rect(TOPMETAL1, Rect::new(cut.x0 - rules.topmetal1_cut_enclosure, trig_rail.y0, top.x0 + rules.topmetal1_width, bridge_top));
    Ok(())
}
