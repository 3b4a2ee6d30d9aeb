//! Kit rule values

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use crate::geom::{grid_up, nm};

/// Where the KLayout deck keeps its rule values, below the kit's folder.
pub const RULE_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

#[derive(Debug)]
pub enum RuleError {
    UnknownKit { kit: String, root: PathBuf },
    MissingFile { path: PathBuf, reason: String },
    Garbled { path: PathBuf, reason: String },
    MissingKey { key: String, path: PathBuf },
    NotNumber { key: String, path: PathBuf },
}

impl fmt::Display for RuleError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            RuleError::UnknownKit { kit, root } => {
                write!(f, "kit {kit} is not installed under PDK_ROOT ({})", root.display())
            }
            RuleError::MissingFile { path, reason } => write!(f, "cannot read rule file {}: {reason}", path.display()),
            RuleError::Garbled { path, reason } => write!(f, "rule file {} is not valid JSON: {reason}", path.display()),
            RuleError::MissingKey { key, path } => write!(f, "rule {key} is missing from {}", path.display()),
            RuleError::NotNumber { key, path } => write!(f, "rule {key} in {} is not a number", path.display()),
        }
    }
}

impl std::error::Error for RuleError {}

/// Rule values of the kit's DRC deck, in micrometres, keyed as the deck writes them (Cnt_b1).
#[derive(Clone, Debug)]
pub struct Rules {
    pub path: PathBuf,
    values: BTreeMap<String, serde_json::Value>,
}

impl Rules {
    /// Reads the rule values of `kit` below `pdk_root`.
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Rules, RuleError> {
        let kit_folder = pdk_root.join(kit);
        if kit.is_empty() || !kit_folder.is_dir() {
            return Err(RuleError::UnknownKit { kit: kit.to_string(), root: pdk_root.to_path_buf() });
        }
        Rules::from_file(&kit_folder.join(RULE_FILE))
    }

    /// Reads the rule values from the PDK_ROOT of the environment.
    pub fn from_environment(kit: &str) -> Result<Rules, RuleError> {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_default();
        Rules::load(&root, kit)
    }

    pub fn from_file(path: &Path) -> Result<Rules, RuleError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| RuleError::MissingFile { path: path.to_path_buf(), reason: e.to_string() })?;
        let document: serde_json::Value = serde_json::from_str(&text)
            .map_err(|e| RuleError::Garbled { path: path.to_path_buf(), reason: e.to_string() })?;
        let table = document
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| RuleError::MissingKey { key: "drc_rules".into(), path: path.to_path_buf() })?;
        let values = table.iter().map(|(k, v)| (k.clone(), v.clone())).collect();
        Ok(Rules { path: path.to_path_buf(), values })
    }

    /// A rule value in micrometres; "Cnt.b1" and "Cnt_b1" name the same rule.
    pub fn um(&self, rule: &str) -> Result<f64, RuleError> {
        let key = rule.replace('.', "_");
        let value = self
            .values
            .get(&key)
            .ok_or_else(|| RuleError::MissingKey { key: key.clone(), path: self.path.clone() })?;
        value.as_f64().ok_or(RuleError::NotNumber { key, path: self.path.clone() })
    }

    /// A rule value in database units, rounded up to the grid so that a minimum stays met.
    pub fn nm(&self, rule: &str) -> Result<i64, RuleError> {
        Ok(grid_up(nm(self.um(rule)?)))
    }

    /// A count such as Cnt_b1_nr.
    pub fn count(&self, rule: &str) -> Result<i64, RuleError> {
        Ok(self.um(rule)?.round() as i64)
    }
}
