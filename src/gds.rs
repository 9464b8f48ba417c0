use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use crate::Error;
use crate::cells::Cell;
use crate::geom::{Drawing, Label, Rect, Shape};
use crate::tech::layers::Layer;

/// Fixed dates, so that the same cells give the same bytes.
fn dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

pub fn library(cells: &[&Cell]) -> GdsLibrary {
    let mut lib = GdsLibrary::new("bohtap");
    lib.dates = dates();
    for cell in cells {
        let mut st = GdsStruct::new(&cell.name);
        st.dates = dates();
        for shape in &cell.drawing.shapes {
            let r = shape.rect;
            st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: shape.layer.number,
                datatype: shape.layer.datatype,
                xy: GdsPoint::vec(&[
                    (r.x0, r.y0),
                    (r.x1, r.y0),
                    (r.x1, r.y1),
                    (r.x0, r.y1),
                    (r.x0, r.y0),
                ]),
                ..Default::default()
            }));
        }
        for label in &cell.drawing.labels {
            st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.number,
                texttype: label.layer.datatype,
                xy: GdsPoint::new(label.x, label.y),
                ..Default::default()
            }));
        }
        lib.structs.push(st);
    }
    lib
}

pub fn write(cells: &[&Cell], path: &Path) -> Result<(), Error> {
    library(cells).save(path).map_err(|e| Error::Gds {
        path: path.to_path_buf(),
        reason: e.to_string(),
    })
}

/// Reads the rectangles and labels of one structure back from a GDS file.
pub fn read(path: &Path, cell: &str) -> Result<Drawing, Error> {
    let lib = load(path)?;
    let st = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| refusal(path, format!("no structure {cell}")))?;
    drawing_of(path, st)
}

/// Reads the file's only structure, or else the one named as the file stem.
pub fn read_one(path: &Path) -> Result<(String, Drawing), Error> {
    let lib = load(path)?;
    let stem = path
        .file_stem()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_default();
    let st = match lib.structs.as_slice() {
        [only] => only,
        all => all.iter().find(|s| s.name == stem).ok_or_else(|| {
            refusal(
                path,
                format!("{} structures and none named {stem}", all.len()),
            )
        })?,
    };
    Ok((st.name.clone(), drawing_of(path, st)?))
}

fn refusal(path: &Path, reason: String) -> Error {
    Error::Gds {
        path: path.to_path_buf(),
        reason,
    }
}

fn load(path: &Path) -> Result<GdsLibrary, Error> {
    let lib =
        GdsLibrary::load(path).map_err(|e| refusal(path, format!("cannot be read as GDS: {e}")))?;
    // Every coordinate is taken as nm.
    let unit = lib.units.db_unit();
    if (unit - 1e-9).abs() > 1e-15 {
        return Err(refusal(path, format!("database unit {unit:e} m, not 1 nm")));
    }
    Ok(lib)
}

/// The rectangle that a closed boundary of five points draws, if it draws one.
fn rectangle(xy: &[GdsPoint]) -> Option<Rect> {
    if xy.len() != 5 || xy[0] != xy[4] {
        return None;
    }
    let rect = Rect::new(
        xy.iter().map(|p| p.x).min()?,
        xy.iter().map(|p| p.y).min()?,
        xy.iter().map(|p| p.x).max()?,
        xy.iter().map(|p| p.y).max()?,
    );
    let upright = xy
        .windows(2)
        .all(|pair| (pair[0].x == pair[1].x) != (pair[0].y == pair[1].y));
    let corners = xy
        .iter()
        .all(|p| (p.x == rect.x0 || p.x == rect.x1) && (p.y == rect.y0 || p.y == rect.y1));
    (upright && corners && rect.width() > 0 && rect.height() > 0).then_some(rect)
}

fn drawing_of(path: &Path, st: &GdsStruct) -> Result<Drawing, Error> {
    let cell = &st.name;
    let mut drawing = Drawing::default();
    for elem in &st.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let rect = rectangle(&b.xy).ok_or_else(|| {
                    refusal(
                        path,
                        format!(
                            "{cell}: a boundary of {} points on {}/{} is not a rectangle",
                            b.xy.len(),
                            b.layer,
                            b.datatype
                        ),
                    )
                })?;
                drawing.shapes.push(Shape {
                    layer: Layer {
                        number: b.layer,
                        datatype: b.datatype,
                    },
                    rect,
                });
            }
            GdsElement::GdsTextElem(t) => drawing.labels.push(Label {
                layer: Layer {
                    number: t.layer,
                    datatype: t.texttype,
                },
                text: t.string.clone(),
                x: t.xy.x,
                y: t.xy.y,
            }),
            _ => {
                return Err(refusal(
                    path,
                    format!("{cell}: an element other than a rectangle or a label"),
                ));
            }
        }
    }
    Ok(drawing)
}
