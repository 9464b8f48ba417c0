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
    let fail = |reason: String| Error::Gds {
        path: path.to_path_buf(),
        reason,
    };
    let lib = GdsLibrary::load(path).map_err(|e| fail(e.to_string()))?;
    let st = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| fail(format!("no structure {cell}")))?;
    let mut drawing = Drawing::default();
    for elem in &st.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                if b.xy.len() != 5 {
                    return Err(fail(format!(
                        "{cell}: a boundary of {} points is not a rectangle",
                        b.xy.len()
                    )));
                }
                let rect = Rect::new(
                    *xs.iter().min().unwrap(),
                    *ys.iter().min().unwrap(),
                    *xs.iter().max().unwrap(),
                    *ys.iter().max().unwrap(),
                );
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
                return Err(fail(format!(
                    "{cell}: an element other than a rectangle or a label"
                )));
            }
        }
    }
    Ok(drawing)
}
