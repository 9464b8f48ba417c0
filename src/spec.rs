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

/// One row of the specification.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub max: Option<f64>,
    pub min: Option<f64>,
    #[serde(default)]
    pub stretch: bool,
    #[serde(default)]
    pub samples: Option<u32>,
}

#[derive(Deserialize)]
struct Table {
    #[serde(default)]
    corner: Vec<Corner>,
    #[serde(default)]
    spec: Vec<Row>,
}

fn table(path: &Path) -> Result<Table, Error> {
    let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })?;
    toml::from_str(&text).map_err(|e| Error::Input {
        path: path.to_path_buf(),
        line: 0,
        reason: e.to_string(),
    })
}

/// Rows of a limits file.
pub fn rows(path: &Path) -> Result<Vec<Row>, Error> {
    Ok(table(path)?.spec)
}

/// The row `name`, refused when the specification has none.
pub fn row<'a>(rows: &'a [Row], name: &str) -> Result<&'a Row, Error> {
    rows.iter()
        .find(|r| r.name == name)
        .ok_or_else(|| Error::Model(format!("the specification has no row {name}")))
}

/// Upper limit of the row `name`, refused when the row is missing or has none.
pub fn max_of(rows: &[Row], name: &str) -> Result<f64, Error> {
    row(rows, name)?
        .max
        .ok_or_else(|| Error::Model(format!("row {name} of the specification has no max")))
}

/// Lower limit of the row `name`, refused when the row is missing or has none.
pub fn min_of(rows: &[Row], name: &str) -> Result<f64, Error> {
    row(rows, name)?
        .min
        .ok_or_else(|| Error::Model(format!("row {name} of the specification has no min")))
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
