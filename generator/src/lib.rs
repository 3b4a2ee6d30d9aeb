//! buslessclamp layout generator

pub mod cell;
pub mod cells;
pub mod devices;
pub mod gdsio;
pub mod geom;
pub mod layers;
pub mod lefio;
pub mod rppd;
pub mod rules;
