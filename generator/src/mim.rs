//! MIM capacitor drawer

use crate::cell::Cell;
use crate::geom::{cut_array, Rect, GRID};
use crate::layers::*;
use crate::rules::{RuleError, Rules};

/// Rule values of the MIM module and the metals around it (nm, areas in nm2).
#[derive(Clone, Debug)]
pub struct MimRules {
    pub mim_width: i64,
    pub mim_space: i64,
    pub metal5_enclosure: i64,
    pub cut_enclosure: i64,
    pub topmetal1_space: i64,
    pub min_area: i64,
    pub max_area: i64,
    pub cut_size: i64,
    pub cut_space: i64,
    pub metal5_cut_enclosure: i64,
    pub topmetal1_cut_enclosure: i64,
    pub topmetal1_width: i64,
    pub topmetal1_spacing: i64,
    pub metal5_width: i64,
    pub metal5_spacing: i64,
}

/// An area rule in um2 as nm2, rounded away from the side that the rule allows.
fn area_nm2(rules: &Rules, rule: &str, round_up: bool) -> Result<i64, RuleError> {
    let value = rules.um(rule)? * 1e6;
    Ok(if round_up { value.ceil() } else { value.floor() } as i64)
}

impl MimRules {
    pub fn new(rules: &Rules) -> Result<MimRules, RuleError> {
        Ok(MimRules {
            mim_width: rules.nm("Mim.a")?,
            mim_space: rules.nm("Mim.b")?,
            metal5_enclosure: rules.nm("Mim.c")?,
            cut_enclosure: rules.nm("Mim.d")?,
            topmetal1_space: rules.nm("Mim.e")?,
            min_area: area_nm2(rules, "Mim.f", true)?,
            max_area: area_nm2(rules, "Mim.g", false)?,
            cut_size: rules.nm("TV1.a")?,
            cut_space: rules.nm("TV1.b")?,
            metal5_cut_enclosure: rules.nm("TV1.c")?,
            topmetal1_cut_enclosure: rules.nm("TV1.d")?,
            topmetal1_width: rules.nm("TM1.a")?,
            topmetal1_spacing: rules.nm("TM1.b")?,
            metal5_width: rules.nm("Mn.a")?,
            metal5_spacing: rules.nm("Mn.b")?,
        })
    }

    /// Distance from the MIM edge to the first Vmim cut. The top plate must enclose each cut by TV1.d and still
    /// lie inside the MIM, so the larger of MIM.d and TV1.d is kept.
    pub fn cut_inset(&self) -> i64 {
        self.cut_enclosure.max(self.topmetal1_cut_enclosure)
    }

    /// Vmim cuts in a square grid, centred in `mim`.
    pub fn cuts(&self, mim: Rect) -> Vec<Rect> {
        // the Vmim grid keeps TV1.b at every array size
        cut_array(mim.grown(-self.cut_inset()), self.cut_size, self.cut_space, self.cut_space, i64::MAX)
    }

    /// Refuses a size that the kit's rules or this drawer cannot take, naming the rule.
    pub fn check_size(&self, width: i64, length: i64) -> Result<(), String> {
        let size = format!("{:.3} x {:.3} um", width as f64 / 1000.0, length as f64 / 1000.0);
        if width.min(length) < self.mim_width {
            return Err(format!("cap_cmim {size} is narrower than the minimum MIM width of {:.3} um (Mim.a)", self.mim_width as f64 / 1000.0));
        }
        if width * length > self.max_area {
            return Err(format!("cap_cmim {size} is larger than the maximum MIM area of {:.1} um2 (Mim.g)", self.max_area as f64 / 1e6));
        }
        if width * length < self.min_area {
            return Err(format!("cap_cmim {size} is smaller than the minimum MIM area of {:.2} um2 (Mim.f)", self.min_area as f64 / 1e6));
        }
        if width % GRID != 0 || length % GRID != 0 {
            return Err(format!("cap_cmim {size} is off the 5 nm grid"));
        }
        let plate = self.top_plate(Rect::new(0, 0, width, length));
        if plate.map_or(true, |p| p.width().min(p.height()) < self.topmetal1_width) {
            return Err(format!(
                "cap_cmim {size} leaves no room for a top plate of {:.3} um (TM1.a) over Vmim cuts kept {:.3} um inside the MIM (Mim.d, TV1.d)",
                self.topmetal1_width as f64 / 1000.0,
                self.cut_inset() as f64 / 1000.0
            ));
        }
        Ok(())
    }

    fn top_plate(&self, mim: Rect) -> Option<Rect> {
        let cuts = self.cuts(mim);
        cuts.iter().copied().reduce(|a, b| a.union(&b)).map(|r| r.grown(self.topmetal1_cut_enclosure))
    }
}

/// Geometry of one drawn cap_cmim, in the coordinates of the cell it was drawn in.
#[derive(Clone, Debug)]
pub struct MimGeometry {
    /// MIM dielectric, exactly w x l.
    pub mim: Rect,
    /// Metal5 bottom plate (MINUS).
    pub bottom_plate: Rect,
    /// TopMetal1 top plate (PLUS), inside the MIM.
    pub top_plate: Rect,
    pub cuts: Vec<Rect>,
    /// Other TopMetal1 must stay out of this frame (Mim.e), and other MIM out of `mim.grown(mim_space)` (Mim.b).
    pub topmetal1_keep_out: Rect,
}

/// One cap_cmim of `width` x `length` nm with its MIM's lower left corner at the origin.
/// Only MIM, Vmim and the two plates are drawn. A Recog or PWell block shape over it would make it a cap_rfcmim.
pub fn cap_cmim(cell: &mut Cell, rules: &MimRules, width: i64, length: i64) -> Result<MimGeometry, String> {
    rules.check_size(width, length)?;
    let mim = Rect::new(0, 0, width, length);

    // cuts and top plate
    let cuts = rules.cuts(mim);
    let span = cuts.iter().copied().reduce(|a, b| a.union(&b)).expect("check_size leaves room for a cut");
    let top_plate = span.grown(rules.topmetal1_cut_enclosure);

    // bottom plate
    let bottom_plate = mim.grown(rules.metal5_enclosure).union(&span.grown(rules.metal5_cut_enclosure));

    cell.rect(METAL5, bottom_plate);
    cell.rect(MIM, mim);
    cell.rects(VMIM, &cuts);
    cell.rect(TOPMETAL1, top_plate);
    Ok(MimGeometry { mim, bottom_plate, top_plate, cuts, topmetal1_keep_out: mim.grown(rules.topmetal1_space) })
}
