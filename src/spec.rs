use std::path::Path;

use serde::Deserialize;

use crate::Error;

/// One corner of the specification table.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    #[serde(default)]
    pub params: Params,
}

#[derive(Clone, Debug, Default, Deserialize, PartialEq)]
pub struct Params {
    pub vref: Option<f64>,
}

#[derive(Deserialize)]
struct Table {
    #[serde(default)]
    corner: Vec<Corner>,
}

impl Corner {
    pub fn vref(&self) -> f64 {
        self.params.vref.unwrap_or(self.vdd)
    }

    /// Sections of the kit's corner libraries for this corner.
    pub fn model_sections(&self) -> [(&'static str, String); 3] {
        [
            ("cornerMOSlv.lib", format!("mos_{}", self.process)),
            ("cornerRES.lib", format!("res_{}", self.res)),
            ("cornerCAP.lib", format!("cap_{}", self.cap)),
        ]
    }
}

/// Corners of a limits file, refused when there are none or one is unknown to the kit.
pub fn corners(path: &Path) -> Result<Vec<Corner>, Error> {
    let fail = |reason: String| Error::Input {
        path: path.to_path_buf(),
        line: 0,
        reason,
    };
    let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })?;
    let table: Table = toml::from_str(&text).map_err(|e| fail(e.to_string()))?;
    if table.corner.is_empty() {
        return Err(fail("no [[corner]] table".into()));
    }
    for c in &table.corner {
        if !["tt", "ss", "ff", "sf", "fs"].contains(&c.process.as_str()) {
            return Err(fail(format!(
                "corner {}: unknown process {}",
                c.name, c.process
            )));
        }
        for (what, value) in [("res", &c.res), ("cap", &c.cap)] {
            if !["typ", "bcs", "wcs"].contains(&value.as_str()) {
                return Err(fail(format!("corner {}: unknown {what} {value}", c.name)));
            }
        }
    }
    Ok(table.corner)
}
