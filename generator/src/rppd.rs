//! rppd resistor drawer

use crate::cell::Cell;
use crate::geom::{grid_down, Rect};
use crate::layers::*;
use crate::rules::{RuleError, Rules};

/// Rule values of the rppd drawer, read from the kit at run time (nm).
#[derive(Clone, Debug)]
pub struct RppdRules {
    pub width_min: i64,
    pub psd_enclosure: i64,
    pub salblock_cont_space: i64,
    pub extblock_enclosure: i64,
    pub length_min: i64,
    pub salblock_extension: i64,
    pub salblock_space: i64,
    pub poly_space: i64,
    pub cont_size: i64,
    pub cont_space: i64,
    pub poly_cont_enclosure: i64,
    pub metal1_endcap: i64,
    pub metal1_wide_space: i64,
    pub metal1_area: i64,
    pub psd_space: i64,
    pub extblock_psd_space: i64,
}

impl RppdRules {
    pub fn new(rules: &Rules) -> Result<RppdRules, RuleError> {
        Ok(RppdRules {
            width_min: rules.nm("Rppd.a")?,
            psd_enclosure: rules.nm("Rppd.b")?,
            salblock_cont_space: rules.nm("Rppd.c")?,
            extblock_enclosure: rules.nm("Rppd.d")?,
            length_min: rules.nm("Rppd.e")?,
            salblock_extension: rules.nm("Sal.c")?,
            salblock_space: rules.nm("Sal.d")?,
            poly_space: rules.nm("Gat.b")?,
            cont_size: rules.nm("Cnt.a")?,
            cont_space: rules.nm("Cnt.b")?,
            poly_cont_enclosure: rules.nm("Cnt.d")?,
            metal1_endcap: rules.nm("M1.c1")?,
            metal1_wide_space: rules.nm("M1.e")?,
            metal1_area: (rules.um("M1.d")? * 1e6).ceil() as i64,
            psd_space: rules.nm("pSD.b")?,
            extblock_psd_space: rules.nm("EXTB.c")?,
        })
    }

    /// GatPoly of one head, from the body to the end of the bar.
    pub fn head_length(&self) -> i64 {
        self.salblock_cont_space + self.cont_size + self.poly_cont_enclosure
    }

    /// Space between the bars of a series resistor.
    pub fn bar_space(&self) -> i64 {
        self.poly_space.max(self.metal1_wide_space)
    }

    /// Space from the implants of a resistor to the Activ of a substrate tie whose pSD reaches `tie_psd_enclosure` past it.
    pub fn tie_space(&self, tie_psd_enclosure: i64) -> i64 {
        crate::geom::grid_up(self.psd_space.max(self.extblock_psd_space) + tie_psd_enclosure).max(self.salblock_space)
    }

    /// Refuses a bar that the kit's rppd rules do not allow.
    pub fn check(&self, width: i64, length: i64) -> Result<(), String> {
        let um = |value: i64| value as f64 / 1000.0;
        if width < self.width_min {
            return Err(format!("rppd width {:.3} um is below Rppd.a ({:.3} um)", um(width), um(self.width_min)));
        }
        if length < self.length_min {
            return Err(format!("rppd length {:.3} um is below Rppd.e ({:.3} um)", um(length), um(self.length_min)));
        }
        if !crate::geom::on_grid(width) || !crate::geom::on_grid(length) {
            return Err(format!("rppd size {:.3} x {:.3} um is off the 5 nm grid", um(width), um(length)));
        }
        Ok(())
    }
}

/// Geometry of one drawn rppd bar; index 0 is the head at the low x end.
#[derive(Clone, Debug)]
pub struct RppdBar {
    pub body: Rect,
    pub poly: Rect,
    pub heads: [Rect; 2],
    pub cuts: [Vec<Rect>; 2],
    pub head_metal: [Rect; 2],
    pub implant: Rect,
    pub salblock: Rect,
}

/// One straight rppd bar along x, its body's lower-left corner at (x, y).
pub fn rppd_bar(cell: &mut Cell, rules: &RppdRules, x: i64, y: i64, width: i64, length: i64) -> Result<RppdBar, String> {
    rules.check(width, length)?;
    let bar = bar_geometry(rules, x, y, width, length);
    draw_bar(cell, &bar);
    cell.rect(SALBLOCK, bar.salblock);
    cell.rect(PSD, bar.implant);
    cell.rect(EXTBLOCK, bar.implant.grown(rules.extblock_enclosure - rules.psd_enclosure));
    Ok(bar)
}

fn bar_geometry(rules: &RppdRules, x: i64, y: i64, width: i64, length: i64) -> RppdBar {
    let head = rules.head_length();
    let body = Rect::new(x, y, x + length, y + width);
    let heads = [Rect::new(x - head, y, x, y + width), Rect::new(x + length, y, x + length + head, y + width)];
    let poly = heads[0].union(&heads[1]);

    // place the cuts
    // The cut row sits exactly Rppd.c from the SalBlock edge, which the deck checks as a maximum too.
    let across = (y + rules.poly_cont_enclosure, y + width - rules.poly_cont_enclosure);
    let pitch = rules.cont_size + rules.cont_space;
    let count = ((across.1 - across.0 + rules.cont_space) / pitch).max(1);
    let used = count * rules.cont_size + (count - 1) * rules.cont_space;
    let start = across.0 + grid_down((across.1 - across.0 - used) / 2);
    let row = |x0: i64| -> Vec<Rect> {
        (0..count).map(|i| Rect::new(x0, start + i * pitch, x0 + rules.cont_size, start + i * pitch + rules.cont_size)).collect()
    };
    let near = x - rules.salblock_cont_space - rules.cont_size;
    let far = x + length + rules.salblock_cont_space;
    let cuts = [row(near), row(far)];

    // cover each row with Metal1, lengthened away from the body where M1.d needs more area
    let metal = |cuts: &[Rect], low_end: bool| {
        let span = cuts.iter().copied().reduce(|a, b| a.union(&b)).expect("a head holds a cut");
        let y0 = (span.y0 - rules.metal1_endcap).min(y);
        let y1 = (span.y1 + rules.metal1_endcap).max(y + width);
        let mut cover = Rect::new(span.x0 - rules.metal1_endcap, y0, span.x1 + rules.metal1_endcap, y1);
        let needed = crate::geom::grid_up((rules.metal1_area + cover.height() - 1) / cover.height());
        let extra = (needed - cover.width()).max(0);
        if low_end {
            cover.x0 -= extra;
        } else {
            cover.x1 += extra;
        }
        cover
    };
    let head_metal = [metal(&cuts[0], true), metal(&cuts[1], false)];

    let salblock = body.grown_xy(0, rules.salblock_extension);
    let implant = poly.grown(rules.psd_enclosure);
    RppdBar { body, poly, heads, cuts, head_metal, implant, salblock }
}

fn draw_bar(cell: &mut Cell, bar: &RppdBar) {
    cell.rect(POLYRES, bar.body);
    for side in 0..2 {
        cell.rect(GATPOLY, bar.heads[side]);
        cell.rects(CONT, &bar.cuts[side]);
        cell.rect(METAL1, bar.head_metal[side]);
    }
}

/// Geometry of a drawn series resistor; `ends` are the Metal1 of its two free heads.
#[derive(Clone, Debug)]
pub struct RppdSeries {
    pub bars: Vec<RppdBar>,
    pub jumpers: Vec<Rect>,
    pub ends: [Rect; 2],
    pub outline: Rect,
}

/// `count` straight bars stacked upward from (x, y), joined head to head by Metal1, first at the low-x head of bar 0.
pub fn rppd_series(
    cell: &mut Cell,
    rules: &RppdRules,
    x: i64,
    y: i64,
    width: i64,
    length: i64,
    count: usize,
) -> Result<RppdSeries, String> {
    rules.check(width, length)?;
    if count == 0 {
        return Err("an rppd series needs at least one bar".into());
    }
    let pitch = width + rules.bar_space();

    // draw the bars
    let bars: Vec<RppdBar> = (0..count).map(|i| bar_geometry(rules, x, y + i as i64 * pitch, width, length)).collect();
    for bar in &bars {
        draw_bar(cell, bar);
    }

    // cover the stack
    // One SalBlock, pSD and EXTBlock cover the whole stack, so the narrow gaps between bars leave no notch.
    let first = &bars[0];
    let last = &bars[count - 1];
    let salblock = first.salblock.union(&last.salblock);
    let implant = first.implant.union(&last.implant);
    let extblock = implant.grown(rules.extblock_enclosure - rules.psd_enclosure);
    cell.rect(SALBLOCK, salblock);
    cell.rect(PSD, implant);
    cell.rect(EXTBLOCK, extblock);

    // join the heads
    // Bar i leaves at its high-x head when i is even, so its pair joins there.
    let mut jumpers = Vec::new();
    for i in 0..count - 1 {
        let side = if i % 2 == 0 { 1 } else { 0 };
        let jumper = bars[i].head_metal[side].union(&bars[i + 1].head_metal[side]);
        cell.rect(METAL1, jumper);
        jumpers.push(jumper);
    }

    let exit = if count % 2 == 1 { 1 } else { 0 };
    let ends = [first.head_metal[0], last.head_metal[exit]];
    let outline = salblock.union(&implant).union(&extblock);
    Ok(RppdSeries { bars, jumpers, ends, outline })
}
