use std::path::PathBuf;
use std::process::Command;

use bohtap::cells::{Cell, strings};
use bohtap::design::Design;
use bohtap::tech::Kit;
use bohtap::geom::{Drawing, Label, Rect, cut_row};
use bohtap::layout_check::{self, Report, Survey};
use bohtap::tech::layers::*;
use bohtap::tech::rules::*;
use bohtap::{Error, gds};

// SYNTHETIC STRING

// Ten coarse-size units in one row, dummies at the ends, chained N0 u0 u7 N1 u6 u1 N2 u2 u5 N3
// u4 u3 N4 so that each segment is point-symmetric. The middle links are nested arcs above the
// row, the inner ones folded to the outer one's length.

const WIDTH: i32 = 4000;
const LENGTH: i32 = 5500;
const PITCH: i32 = 4600;
const POSITIONS: i32 = 10;
const HEAD: i32 = RPPD_SAL_SPACE_CNT + CNT_SIZE + CNT_ENCLOSE;
const TOP: i32 = LENGTH + HEAD - (CNT_SIZE + 2 * CNT_ENCLOSE) / 2; // head points
const BOTTOM: i32 = -HEAD + (CNT_SIZE + 2 * CNT_ENCLOSE) / 2;
const ARC_TOP: i32 = 24_800; // outermost arc
const ARC_STEP: i32 = 600;
const RING_WIDTH: i32 = 1000;
const RING_INSIDE: Rect = Rect {
    x0: -2000,
    y0: -2000,
    x1: (POSITIONS - 1) * PITCH + WIDTH + 2000,
    y1: 12_000,
};

/// Centre of string unit u0 to u7 across the row.
fn column(unit: usize) -> i32 {
    (unit as i32 + 1) * PITCH + WIDTH / 2
}

fn unit(d: &mut Drawing, position: i32, vias: bool) {
    let x0 = position * PITCH;
    let body = Rect::new(x0, 0, x0 + WIDTH, LENGTH);
    let poly = Rect::new(x0, -HEAD, x0 + WIDTH, LENGTH + HEAD);
    let blocked = body.grow_xy(SAL_EXTEND_POLY, 0);
    d.rect(GATPOLY, poly);
    d.rect(POLYRES, body);
    d.rect(SALBLOCK, blocked);
    d.rect(PSD, poly.grow(PSD_ENCLOSE_PRES));
    d.rect(EXTBLOCK, poly.grow(RPPD_EXTB_ENCLOSE).union(&blocked));
    for y0 in [-RPPD_SAL_SPACE_CNT - CNT_SIZE, LENGTH + RPPD_SAL_SPACE_CNT] {
        for x in cut_row(
            x0 + CNT_ENCLOSE,
            x0 + WIDTH - CNT_ENCLOSE,
            CNT_SIZE,
            CNT_SPACE,
        ) {
            d.rect(CONT, Rect::new(x, y0, x + CNT_SIZE, y0 + CNT_SIZE));
        }
        let pad = Rect::new(
            x0,
            y0 - CNT_ENCLOSE,
            x0 + WIDTH,
            y0 + CNT_SIZE + CNT_ENCLOSE,
        );
        d.rect(METAL1, pad);
        if vias {
            let (cx, cy) = pad.centre();
            d.rect(VIA1, Rect::centred(cx, cy, V1_SIZE, V1_SIZE));
        }
    }
}

/// Metal2 path through the points, each piece ending half a width past its vertices.
fn path(d: &mut Drawing, points: &[(i32, i32)]) -> Vec<Rect> {
    let half = M2_WIDTH / 2;
    let pieces: Vec<Rect> = points
        .windows(2)
        .map(|pair| {
            let (a, b) = (pair[0], pair[1]);
            Rect::new(
                a.0.min(b.0) - half,
                a.1.min(b.1) - half,
                a.0.max(b.0) + half,
                a.1.max(b.1) + half,
            )
        })
        .collect();
    for piece in &pieces {
        d.rect(METAL2, *piece);
    }
    pieces
}

fn label(d: &mut Drawing, layer: Layer, text: &str, (x, y): (i32, i32)) {
    d.labels.push(Label {
        layer,
        text: text.to_string(),
        x,
        y,
    });
}

fn ring(d: &mut Drawing) {
    let outside = RING_INSIDE.grow(RING_WIDTH);
    let sides = [
        Rect::new(outside.x0, outside.y0, outside.x1, RING_INSIDE.y0),
        Rect::new(outside.x0, RING_INSIDE.y1, outside.x1, outside.y1),
        Rect::new(outside.x0, outside.y0, RING_INSIDE.x0, outside.y1),
        Rect::new(RING_INSIDE.x1, outside.y0, outside.x1, outside.y1),
    ];
    for side in sides {
        d.rect(ACTIV, side);
        d.rect(PSD, side.grow(PSD_ENCLOSE_PACTIV_PWELL));
        d.rect(METAL1, side);
        let (cx, cy) = side.centre();
        let (qx, qy) = ((side.x0 + cx) / 2, (side.y0 + cy) / 2);
        d.rect(CONT, Rect::centred(qx, qy, CNT_SIZE, CNT_SIZE));
    }
    label(
        d,
        METAL1_PIN,
        "VSS",
        (5000, RING_INSIDE.y0 - RING_WIDTH / 2),
    );

    // dummy heads to the ring
    let last = (POSITIONS - 1) * PITCH;
    for (x0, x1) in [
        (RING_INSIDE.x0 - RING_WIDTH / 2, WIDTH),
        (last, RING_INSIDE.x1 + RING_WIDTH / 2),
    ] {
        for y in [-HEAD, LENGTH + HEAD - (CNT_SIZE + 2 * CNT_ENCLOSE)] {
            d.rect(METAL1, Rect::new(x0, y, x1, y + CNT_SIZE + 2 * CNT_ENCLOSE));
        }
    }
}

fn string() -> Drawing {
    let mut d = Drawing::default();
    unit(&mut d, 0, false);
    for position in 1..POSITIONS - 1 {
        unit(&mut d, position, true);
    }
    unit(&mut d, POSITIONS - 1, false);
    ring(&mut d);

    // middle links, nested arcs
    let outer = 7 * PITCH + 2 * (ARC_TOP - TOP);
    for k in 0..4usize {
        let (a, b) = (column(k), column(7 - k));
        let top = ARC_TOP - k as i32 * ARC_STEP;
        let fold = k as i32 * (PITCH + ARC_STEP);
        let mut points = vec![(a, TOP), (a, top)];
        if fold > 0 {
            points.extend([
                (a + 800, top),
                (a + 800, top - fold),
                (a + 1400, top - fold),
                (a + 1400, top),
            ]);
        }
        points.extend([(b, top), (b, TOP)]);
        path(&mut d, &points);
        assert_eq!(
            (b - a) + 2 * (top - TOP) + 2 * fold,
            outer,
            "arc {k} of equal length"
        );
    }

    // node links, below the row
    let depth = BOTTOM - (outer - PITCH) / 2;
    for (name, a, b) in [("N1", 7, 6), ("N2", 1, 2), ("N3", 5, 4)] {
        let (a, b) = (column(a), column(b));
        let pieces = path(&mut d, &[(a, BOTTOM), (a, depth), (b, depth), (b, BOTTOM)]);
        d.rect(METAL2_PIN, pieces[1]);
        label(&mut d, METAL2_PIN, name, ((a + b) / 2, depth));
    }

    // string ends
    for (name, u) in [("N0", 0), ("N4", 3)] {
        let x = column(u);
        let pieces = path(&mut d, &[(x, BOTTOM), (x, BOTTOM - 2000)]);
        d.rect(METAL2_PIN, pieces[0]);
        label(&mut d, METAL2_PIN, name, (x, BOTTOM - 2000));
    }
    d
}

// FILES AND CHECKS

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("check_layout");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(format!("{name}.gds"))
}

fn write(drawing: &Drawing, name: &str) -> PathBuf {
    let path = scratch(name);
    let cell = Cell {
        name: name.to_string(),
        ports: Vec::new(),
        devices: Vec::new(),
        drawing: drawing.clone(),
    };
    gds::write(&[&cell], &path).unwrap();
    path
}

fn check(drawing: &Drawing, name: &str) -> Report {
    let report = layout_check::check_file(&write(drawing, name)).unwrap();
    for line in report.lines() {
        println!("{line}");
    }
    report
}

/// The passing string as written and read back, in a file of the test's own.
fn passing(test: &str) -> Drawing {
    gds::read_one(&write(&string(), &format!("{test}_passing")))
        .unwrap()
        .1
}

fn survey(drawing: &Drawing) -> Survey {
    layout_check::survey(drawing).unwrap()
}

// EDITS

fn overlap(a: &Rect, b: &Rect) -> bool {
    a.intersection(b).is_some()
}

fn touch(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// Shapes of the unit with this body: GatPoly, SalBlock, contacts, Metal1 on them, and the
/// pSD and EXTBlock that cover no other body.
fn own_shapes(d: &Drawing, body: Rect) -> Vec<usize> {
    let bodies: Vec<Rect> = d.on(POLYRES).copied().collect();
    let poly: Vec<Rect> = d
        .on(GATPOLY)
        .filter(|r| overlap(r, &body))
        .copied()
        .collect();
    let cuts: Vec<Rect> = d
        .on(CONT)
        .filter(|c| poly.iter().any(|p| overlap(p, c)))
        .copied()
        .collect();
    (0..d.shapes.len())
        .filter(|&i| {
            let (layer, rect) = (d.shapes[i].layer, &d.shapes[i].rect);
            match layer {
                POLYRES => *rect == body,
                GATPOLY | SALBLOCK => overlap(rect, &body),
                CONT => cuts.contains(rect),
                METAL1 => cuts.iter().any(|c| overlap(c, rect)),
                PSD | EXTBLOCK => {
                    overlap(rect, &body) && bodies.iter().all(|b| *b == body || !overlap(rect, b))
                }
                _ => false,
            }
        })
        .collect()
}

fn without(d: &Drawing, gone: &[usize]) -> Drawing {
    let mut edited = d.clone();
    edited.shapes = (0..d.shapes.len())
        .filter(|i| !gone.contains(i))
        .map(|i| d.shapes[i].clone())
        .collect();
    edited
}

fn shifted(rect: &Rect, dx: i32, dy: i32) -> Rect {
    Rect::new(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)
}

/// Moves a unit's own shapes, and returns the Metal1 head pads before the move.
fn move_unit(d: &mut Drawing, body: Rect, dx: i32, dy: i32) -> Vec<Rect> {
    let mut pads = Vec::new();
    for i in own_shapes(d, body) {
        let shape = &mut d.shapes[i];
        if shape.layer == METAL1 {
            pads.push(shape.rect);
        }
        shape.rect = shifted(&shape.rect, dx, dy);
    }
    pads
}

/// The string unit nearest the centre of the string units, which no move of it can shift.
fn middle_unit(survey: &Survey) -> Rect {
    let string: Vec<Rect> = (0..survey.bodies.len())
        .filter(|&u| !survey.dummies[u])
        .map(|u| survey.bodies[u])
        .collect();
    let array = string.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    let (cx, cy) = array.centre();
    *string
        .iter()
        .min_by_key(|b| {
            let (x, y) = b.centre();
            (x - cx).abs() as i64 + (y - cy).abs() as i64
        })
        .unwrap()
}

fn moved(test: &str, dx: i32, dy: i32) -> Drawing {
    let mut d = passing(test);
    let body = middle_unit(&survey(&d));
    move_unit(&mut d, body, dx, dy);
    d
}

/// Cuts a slice of `width` across the middle of the longest rectangle of a layer.
fn cut_longest(d: &Drawing, layer: Layer, width: i32) -> Drawing {
    let (index, rect) = (0..d.shapes.len())
        .filter(|&i| d.shapes[i].layer == layer)
        .map(|i| (i, d.shapes[i].rect))
        .max_by_key(|(_, r)| r.width().max(r.height()))
        .unwrap();
    let (cx, cy) = rect.centre();
    let halves = if rect.width() >= rect.height() {
        [
            Rect::new(rect.x0, rect.y0, cx - width / 2, rect.y1),
            Rect::new(cx + width / 2, rect.y0, rect.x1, rect.y1),
        ]
    } else {
        [
            Rect::new(rect.x0, rect.y0, rect.x1, cy - width / 2),
            Rect::new(rect.x0, cy + width / 2, rect.x1, rect.y1),
        ]
    };
    let mut edited = without(d, &[index]);
    for half in halves {
        edited.rect(layer, half);
    }
    edited
}

/// The bottom of a U in some link: a piece met by exactly two others, both across it and on
/// the same side of it, with those two legs.
fn u_bottom(links: &[Vec<Rect>]) -> (Rect, Vec<Rect>) {
    for pieces in links {
        for middle in pieces {
            let along_x = middle.width() >= middle.height();
            let legs: Vec<Rect> = pieces
                .iter()
                .filter(|q| *q != middle && touch(middle, q))
                .copied()
                .collect();
            let across = |q: &Rect| (q.width() >= q.height()) != along_x;
            let side = |q: &Rect| {
                let (m, l) = (middle.centre(), q.centre());
                if along_x { l.1 > m.1 } else { l.0 > m.0 }
            };
            if legs.len() == 2 && legs.iter().all(across) && side(&legs[0]) == side(&legs[1]) {
                return (*middle, legs);
            }
        }
    }
    panic!("no U-shaped link")
}

/// Moves the bottom of a U-shaped link outward by half of `longer` and stretches the two legs
/// that meet it, so the link grows by `longer`.
fn lengthen_link(d: &Drawing, longer: i32) -> Drawing {
    let (middle, legs) = u_bottom(&survey(d).links);
    let along_x = middle.width() >= middle.height();
    let (m, l) = (middle.centre(), legs[0].centre());
    let outward = if along_x { m.1 > l.1 } else { m.0 > l.0 };
    let step = if outward { longer / 2 } else { -longer / 2 };
    let (dx, dy) = if along_x { (0, step) } else { (step, 0) };

    let mut edited = d.clone();
    for shape in &mut edited.shapes {
        let layer = shape.layer;
        let rect = &mut shape.rect;
        if (layer == METAL2 || layer == METAL2_PIN) && *rect == middle {
            *rect = shifted(rect, dx, dy);
        } else if layer == METAL2 && legs.contains(rect) {
            match (along_x, outward) {
                (true, true) => rect.y1 += step,
                (true, false) => rect.y0 += step,
                (false, true) => rect.x1 += step,
                (false, false) => rect.x0 += step,
            }
        }
    }
    for label in &mut edited.labels {
        let on_middle = (middle.x0..=middle.x1).contains(&label.x)
            && (middle.y0..=middle.y1).contains(&label.y);
        if label.layer == METAL2_PIN && on_middle {
            label.x += dx;
            label.y += dy;
        }
    }
    edited
}

// PASSING STRING

#[test]
fn synthetic_string_passes() {
    let report = check(&passing("synthetic_string"), "pass");
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    let lines = report.lines();
    assert_eq!(lines.len(), 5);
    for (line, rule) in lines.iter().zip(["ring", "dummies", "centroid", "links"]) {
        assert!(line.starts_with(&format!("{rule}: pass")), "{line}");
    }
    assert!(lines[0].contains("10 of 10 units inside"), "{}", lines[0]);
    assert!(lines[2].contains("worst 0.0 nm"), "{}", lines[2]);
    assert!(lines[3].starts_with("links: pass, 7 links"), "{}", lines[3]);
    assert!(lines[3].contains("spread 0.000 um"), "{}", lines[3]);
    assert_eq!(
        lines[4],
        "stubs (information only): N0 2.000 um, N4 2.000 um"
    );
}

#[test]
fn survey_of_synthetic_string() {
    let found = survey(&passing("survey_of_synthetic_string"));
    assert!(found.vertical);
    assert_eq!(found.bodies.len(), 10);
    assert_eq!(found.dummies.iter().filter(|d| **d).count(), 2);
    assert_eq!(found.links.len(), 7);
}

#[test]
fn command_prints_four_rules_and_stubs() {
    let path = write(&passing("command_prints_four_rules_and_stubs"), "command");
    let out = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .arg("check-layout")
        .arg(&path)
        .output()
        .unwrap();
    let text = String::from_utf8(out.stdout).unwrap();
    assert!(out.status.success(), "{text}");
    assert_eq!(text.lines().count(), 5, "{text}");
}

#[test]
fn string_turned_to_run_along_x_passes() {
    let mut d = passing("turned");
    for shape in &mut d.shapes {
        let r = shape.rect;
        shape.rect = Rect::new(r.y0, r.x0, r.y1, r.x1);
    }
    for label in &mut d.labels {
        (label.x, label.y) = (label.y, label.x);
    }
    assert!(!survey(&d).vertical);
    let report = check(&d, "turned");
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    let turned = report.lines();
    let upright = check(&passing("upright"), "upright").lines();
    for line in [1, 2, 4] {
        assert_eq!(turned[line], upright[line]);
    }
    assert!(turned[3].contains("7 links, shortest 70.240 um"));

    let report = check(&cut_longest(&d, METAL1, 1000), "turned_ring");
    assert_eq!(report.failed(), ["ring"]);
}

// DUMMIES

#[test]
fn missing_dummy_fails() {
    let d = passing("missing_dummy");
    let found = survey(&d);
    let dummy = (0..found.bodies.len()).find(|&u| found.dummies[u]).unwrap();
    let edited = without(&d, &own_shapes(&d, found.bodies[dummy]));
    let report = check(&edited, "no_dummy");
    assert_eq!(report.failed(), ["dummies"]);
    assert!(report.lines()[1].contains("not a dummy"));
}

// RING

#[test]
fn gap_in_ring_metal1_fails() {
    let report = check(
        &cut_longest(&passing("gap_in_ring_metal1"), METAL1, 1000),
        "ring_metal1",
    );
    assert_eq!(report.failed(), ["ring"]);
    assert!(
        report.lines()[0].contains("the flood gets in at"),
        "{}",
        report.lines()[0]
    );
}

#[test]
fn gap_in_ring_activ_fails() {
    let report = check(
        &cut_longest(&passing("gap_in_ring_activ"), ACTIV, 1000),
        "ring_activ",
    );
    assert_eq!(report.failed(), ["ring"]);
}

#[test]
fn ring_meeting_itself_at_a_corner_fails() {
    let mut d = passing("corner");
    let outside = RING_INSIDE.grow(RING_WIDTH);
    for shape in &mut d.shapes {
        let r = &mut shape.rect;
        if shape.layer != METAL1 || r.x0 != outside.x0 && r.y0 != outside.y0 {
            continue;
        }
        if r.width() > r.height() && r.y0 == outside.y0 {
            r.x0 = RING_INSIDE.x0;
        } else if r.x0 == outside.x0 && r.y0 == outside.y0 {
            r.y0 = RING_INSIDE.y0;
        }
    }
    let report = check(&d, "corner");
    assert_eq!(report.failed(), ["ring"]);
    assert!(
        report.lines()[0].contains("gets in at (-2.250, -2.500) um"),
        "{}",
        report.lines()[0]
    );
}

#[test]
fn tap_off_vss_fails() {
    let mut d = passing("tap_off_vss");
    let tap = Rect::centred(column(3), 9000, 1000, 1000);
    d.rect(ACTIV, tap);
    d.rect(PSD, tap.grow(PSD_ENCLOSE_PACTIV_PWELL));
    d.rect(METAL1, tap);
    let report = check(&d, "tap_off_vss");
    assert_eq!(report.failed(), ["ring"]);
    assert!(
        report.lines()[0]
            .contains("the ring's Metal1 at (20.400, 9.000) um is on an unlabelled net, not VSS")
    );
}

#[test]
fn missing_vss_label_fails() {
    let mut d = passing("missing_vss_label");
    d.labels.retain(|l| l.text != "VSS");
    assert!(refused(&d, "no_vss").contains("no label VSS"));
}

#[test]
fn unit_outside_ring_fails() {
    let mut d = passing("outside");
    let found = survey(&d);
    let body = (0..found.bodies.len())
        .filter(|&u| found.dummies[u])
        .map(|u| found.bodies[u])
        .min_by_key(|b| b.x0)
        .unwrap();
    // the left dummy and its ties, out past the ring's left side and tied back to it
    let shift = RING_INSIDE.x0 - RING_WIDTH - 1000 - body.x1;
    for tie in move_unit(&mut d, body, shift, 0) {
        let moved = shifted(&tie, shift, 0);
        d.rect(
            METAL1,
            moved.union(&Rect::new(
                RING_INSIDE.x0 - RING_WIDTH / 2,
                tie.y0,
                RING_INSIDE.x0 - RING_WIDTH / 2 + 10,
                tie.y1,
            )),
        );
    }
    let report = check(&d, "outside");
    assert_eq!(report.failed(), ["ring"]);
    assert!(report.lines()[0].contains("9 of 10 units inside"));
    assert!(report.lines()[0].contains("lies outside the ring"));
}

// CENTROID

#[test]
fn unit_moved_by_one_grid_step_passes() {
    let report = check(&moved("move5", 5, 0), "move5");
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    assert!(report.lines()[2].contains("worst 5.0 nm"));
}

#[test]
fn unit_moved_by_two_grid_steps_fails() {
    let report = check(&moved("move10", 10, 0), "move10");
    assert_eq!(report.failed(), ["centroid"]);
    assert!(report.lines()[2].contains("worst 10.0 nm"));
}

#[test]
fn shortened_unit_moved_one_step_on_both_axes_fails() {
    // a unit shorter than the row moves inside the array's extent, so the centre stays put
    let mut d = passing("diagonal");
    let body = middle_unit(&survey(&d));
    let short = Rect::new(body.x0, body.y0 + 100, body.x1, body.y1 - 100);
    for shape in &mut d.shapes {
        if shape.layer == POLYRES && shape.rect == body {
            shape.rect = short;
        }
    }
    let report = check(&d, "shortened");
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    move_unit(&mut d, short, 5, 5);
    let report = check(&d, "diagonal");
    assert_eq!(report.failed(), ["centroid"]);
    assert!(report.lines()[2].contains("worst 7.1 nm"));
}

#[test]
fn unit_moved_by_a_pitch_fails() {
    let mut d = passing("unit_moved_by_a_pitch");
    let found = survey(&d);
    let body = middle_unit(&found);
    let (cx, cy) = body.centre();
    let pitch = found
        .bodies
        .iter()
        .filter(|b| **b != body)
        .map(|b| {
            let (x, y) = b.centre();
            if found.vertical {
                (x - cx).abs()
            } else {
                (y - cy).abs()
            }
        })
        .min()
        .unwrap();
    let (dx, dy) = if found.vertical {
        (0, pitch)
    } else {
        (pitch, 0)
    };
    for pad in move_unit(&mut d, body, dx, dy) {
        d.rect(METAL1, pad.union(&shifted(&pad, dx, dy)));
    }
    let report = check(&d, "move_pitch");
    assert_eq!(report.failed(), ["centroid"]);
}

#[test]
fn fine_end_resistors_are_held_to_the_centre() {
    // label the middle links, so every chain is one unit, and shorten u0 and u7
    let mut d = passing("fine_end_resistors_are_held_to_the_centre");
    for k in 0..4 {
        label(
            &mut d,
            METAL2_PIN,
            &format!("T{k}"),
            (column(k), TOP + 1000),
        );
    }
    let report = check(&d, "fine_no_ends");
    assert_eq!(report.failed(), ["centroid"]);
    assert!(report.lines()[2].contains("0 body sizes occur exactly twice"));

    for shape in &mut d.shapes {
        let x = shape.rect.centre().0;
        if shape.layer == POLYRES && (x == column(0) || x == column(7)) {
            shape.rect.y0 += 100;
            shape.rect.y1 -= 100;
        }
    }
    let report = check(&d, "fine");
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    assert!(report.lines()[2].contains("of the end resistors"));

    let end = Rect::new(
        column(0) - WIDTH / 2,
        100,
        column(0) + WIDTH / 2,
        LENGTH - 100,
    );
    move_unit(&mut d, end, 0, 10);
    let report = check(&d, "fine_moved");
    assert_eq!(report.failed(), ["centroid"]);
}

// LINKS

#[test]
fn link_longer_by_110_nm_fails() {
    let report = check(
        &lengthen_link(&passing("link_longer_by_110_nm"), 110),
        "link110",
    );
    assert_eq!(report.failed(), ["links"]);
    assert!(report.lines()[3].contains("spread 0.110 um"));
}

#[test]
fn link_longer_by_90_nm_passes() {
    let report = check(
        &lengthen_link(&passing("link_longer_by_90_nm"), 90),
        "link90",
    );
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    assert!(report.lines()[3].contains("spread 0.090 um"));
}

#[test]
fn link_bridged_on_metal1_fails() {
    let d = passing("bridged");
    let links = survey(&d).links;
    let pieces = links
        .iter()
        .find(|l| l.len() == 3)
        .expect("a U-shaped link");
    let middle = *pieces
        .iter()
        .find(|p| pieces.iter().filter(|q| q != p && touch(p, q)).count() == 2)
        .unwrap();
    let index = (0..d.shapes.len())
        .find(|&i| d.shapes[i].layer == METAL2 && d.shapes[i].rect == middle)
        .unwrap();
    let (cx, cy) = middle.centre();
    let mut edited = without(&d, &[index]);
    edited.rect(
        METAL2,
        Rect::new(middle.x0, middle.y0, cx - 1000, middle.y1),
    );
    edited.rect(
        METAL2,
        Rect::new(cx + 1000, middle.y0, middle.x1, middle.y1),
    );
    edited.rect(
        METAL1,
        Rect::new(cx - 1500, middle.y0, cx + 1500, middle.y1),
    );
    for x in [cx - 1300, cx + 1300] {
        edited.rect(VIA1, Rect::centred(x, cy, V1_SIZE, V1_SIZE));
    }
    edited.labels.retain(|l| {
        !(middle.x0..=middle.x1).contains(&l.x) || !(middle.y0..=middle.y1).contains(&l.y)
    });
    let report = check(&edited, "bridged");
    assert_eq!(report.failed(), ["links"]);
    assert!(
        report.lines()[3].contains("does not join its heads"),
        "{}",
        report.lines()[3]
    );
}

#[test]
fn open_link_breaks_its_segment() {
    let d = passing("open_link");
    let link = survey(&d).links[0].clone();
    let widest = link.iter().max_by_key(|r| r.area()).unwrap();
    let gone = (0..d.shapes.len())
        .find(|&i| d.shapes[i].layer == METAL2 && d.shapes[i].rect == *widest)
        .unwrap();
    let report = check(&without(&d, &[gone]), "open_link");
    assert_eq!(report.failed(), ["centroid"]);
    assert!(report.lines()[2].contains("ends in an unlabelled net"));
    assert!(report.lines()[3].contains("6 links"));
}

#[test]
fn string_without_links_fails() {
    let d = passing("no_links");
    let gone: Vec<usize> = (0..d.shapes.len())
        .filter(|&i| d.shapes[i].layer == VIA1)
        .collect();
    let report = check(&without(&d, &gone), "no_links");
    assert!(report.failed().contains(&"links"));
    assert!(report.lines()[3].contains("no net joins two string units"));
}

// INPUT THAT CANNOT BE READ

#[test]
fn missing_and_garbled_files_fail() {
    let missing = scratch("missing");
    let _ = std::fs::remove_file(&missing);
    assert!(matches!(
        layout_check::check_file(&missing),
        Err(Error::Gds { .. })
    ));
    let garbled = scratch("garbled");
    std::fs::write(&garbled, b"these bytes are not GDS").unwrap();
    assert!(matches!(
        layout_check::check_file(&garbled),
        Err(Error::Gds { .. })
    ));
    for path in [&missing, &garbled] {
        let out = Command::new(env!("CARGO_BIN_EXE_bohtap"))
            .arg("check-layout")
            .arg(path)
            .output()
            .unwrap();
        assert!(!out.status.success());
        assert!(!out.stderr.is_empty());
    }
}

#[test]
fn failing_string_exits_non_zero() {
    let path = write(&moved("exit", 10, 0), "exit");
    let out = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .arg("check-layout")
        .arg(&path)
        .output()
        .unwrap();
    assert!(!out.status.success());
    assert_eq!(String::from_utf8(out.stdout).unwrap().lines().count(), 5);
    assert!(String::from_utf8(out.stderr).unwrap().contains("centroid"));
}

fn refused(drawing: &Drawing, name: &str) -> String {
    match layout_check::check_file(&write(drawing, name)) {
        Err(e) => e.to_string(),
        Ok(report) => panic!("{name} was read: {:#?}", report.lines()),
    }
}

#[test]
fn labels_off_metal_or_off_pin_layers_fail() {
    let mut d = passing("labels_off_metal_or_off_pin_layers_fail");
    label(&mut d, METAL1_PIN, "N9", (-50_000, 0));
    assert!(refused(&d, "label_off").contains("lies on no Metal1"));

    let mut d = passing("labels_off_metal_or_off_pin_layers_fail");
    label(&mut d, METAL1, "N9", (column(0), BOTTOM));
    assert!(refused(&d, "label_layer").contains("not a pin layer"));

    let mut d = passing("labels_off_metal_or_off_pin_layers_fail");
    label(&mut d, METAL2_PIN, "N7", (column(0), BOTTOM - 2000));
    assert!(refused(&d, "two_names").contains("on one net"));
}

#[test]
fn other_structures_and_shapes_fail() {
    let path = scratch("two");
    let cells: Vec<Cell> = ["a", "b"]
        .iter()
        .map(|name| Cell {
            name: name.to_string(),
            ports: Vec::new(),
            devices: Vec::new(),
            drawing: passing("other_structures_and_shapes_fail"),
        })
        .collect();
    gds::write(&[&cells[0], &cells[1]], &path).unwrap();
    let refusal = layout_check::check_file(&path).unwrap_err().to_string();
    assert!(
        refusal.contains("2 structures and none named two"),
        "{refusal}"
    );

    let path = scratch("slanted");
    let mut lib = gds::library(&[&cells[0]]);
    lib.structs[0]
        .elems
        .push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary {
            layer: 8,
            datatype: 0,
            xy: gds21::GdsPoint::vec(&[(0, 0), (100, 0), (150, 100), (0, 100), (0, 0)]),
            ..Default::default()
        }));
    lib.save(&path).unwrap();
    let refusal = layout_check::check_file(&path).unwrap_err().to_string();
    assert!(refusal.contains("not a rectangle"), "{refusal}");

    let path = scratch("ten_nm");
    let mut lib = gds::library(&[&cells[0]]);
    lib.units = gds21::GdsUnits::new(1e-2, 1e-8);
    lib.save(&path).unwrap();
    let refusal = layout_check::check_file(&path).unwrap_err().to_string();
    assert!(refusal.contains("not 1 nm"), "{refusal}");
}

#[test]
fn units_without_rppd_fail() {
    let d = passing("units_without_rppd_fail");
    let gone: Vec<usize> = (0..d.shapes.len())
        .filter(|&i| d.shapes[i].layer == POLYRES)
        .collect();
    assert!(refused(&without(&d, &gone), "no_units").contains("no rppd body"));
}

// DRAWN STRINGS
// The rules on the strings of design/dac8.toml as the library draws them.

fn drawn(test: &str, coarse: bool) -> Drawing {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let design = Design::read(&root.join("design/dac8.toml")).unwrap();
    let cell = if coarse {
        strings::coarse_string(Kit::IhpSg13g2, &design)
    } else {
        strings::fine_string(Kit::IhpSg13g2, &design)
    }
    .unwrap();
    let path = scratch(&format!("{test}_drawn"));
    gds::write(&[&cell], &path).unwrap();
    gds::read_one(&path).unwrap().1
}

fn drawn_moved(test: &str, coarse: bool, dx: i32, dy: i32) -> Report {
    let mut d = drawn(test, coarse);
    let body = middle_unit(&survey(&d));
    move_unit(&mut d, body, dx, dy);
    check(&d, test)
}

#[test]
fn drawn_strings_pass() {
    let coarse = check(&drawn("coarse_passes", true), "coarse_passes");
    assert!(coarse.failed().is_empty(), "{:#?}", coarse.lines());
    let lines = coarse.lines();
    assert!(lines[0].contains("34 of 34 units inside"), "{}", lines[0]);
    assert!(lines[2].contains("of 16 segments"), "{}", lines[2]);
    // Arc 0 spans 31 pitches of 4.82 um and rises 18.36 um on each side: 0.51 um to the
    // first fold, 20 fold pitches of 0.51 um for the 19 folds of arc 15, and 15 track
    // pitches above it. 31 x 4.82 + 2 x 18.36 = 186.14 um, and every link is drawn to it.
    assert!(
        lines[3].contains("31 links, shortest 186.140 um"),
        "{}",
        lines[3]
    );
    assert!(lines[3].contains("longest 186.140 um"), "{}", lines[3]);
    assert_eq!(
        lines[4],
        "stubs (information only): N0 93.070 um, N16 93.070 um"
    );

    let fine = check(&drawn("fine_passes", false), "fine_passes");
    assert!(fine.failed().is_empty(), "{:#?}", fine.lines());
    let lines = fine.lines();
    assert!(lines[2].contains("of the end resistors"), "{}", lines[2]);
    assert!(lines[3].contains("16 links, shortest 1.320 um"), "{}", lines[3]);
}

#[test]
fn drawn_string_without_a_dummy_fails() {
    for coarse in [true, false] {
        let d = drawn("no_dummy", coarse);
        let found = survey(&d);
        let dummy = (0..found.bodies.len()).find(|&u| found.dummies[u]).unwrap();
        let edited = without(&d, &own_shapes(&d, found.bodies[dummy]));
        let report = check(&edited, "drawn_no_dummy");
        assert_eq!(report.failed(), ["dummies"], "{:#?}", report.lines());
    }
}

#[test]
fn drawn_string_with_a_gap_in_its_ring_fails() {
    for coarse in [true, false] {
        for layer in [METAL1, ACTIV] {
            let edited = cut_longest(&drawn("ring_gap", coarse), layer, 1000);
            let report = check(&edited, "drawn_ring_gap");
            assert_eq!(report.failed(), ["ring"], "{:#?}", report.lines());
        }
    }
}

#[test]
fn drawn_coarse_unit_moved_by_5_nm_passes_and_by_10_nm_fails() {
    let report = drawn_moved("coarse_move5", true, 5, 0);
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    assert!(report.lines()[2].contains("worst 5.0 nm"));
    let report = drawn_moved("coarse_move10", true, 10, 0);
    assert_eq!(report.failed(), ["centroid"]);
    assert!(report.lines()[2].contains("worst 10.0 nm"));
    let report = drawn_moved("coarse_move10y", true, 0, 10);
    assert_eq!(report.failed(), ["centroid"]);
}

// The row has no free place one pitch away: its neighbours fill the row and the guard ring
// hugs it. Moved across the row and joined back to its vias on Metal1, the unit leaves the
// ring and its upper join crosses the ring's Metal1, so ring fails beside centroid. The
// synthetic string, whose ring stands off, shows centroid failing alone.
#[test]
fn drawn_coarse_unit_moved_by_a_pitch_fails() {
    let mut d = drawn("coarse_pitch", true);
    let body = middle_unit(&survey(&d));
    let pitch = 4000 + 820; // rc_unit width and the gap of two SalBlock extensions and Sal.b
    for pad in move_unit(&mut d, body, 0, pitch) {
        d.rect(METAL1, pad.union(&shifted(&pad, 0, pitch)));
    }
    let report = check(&d, "coarse_pitch");
    assert_eq!(report.failed(), ["ring", "centroid"], "{:#?}", report.lines());
    assert!(report.lines()[2].contains("worst 4820.0 nm"), "{}", report.lines()[2]);
}

#[test]
fn drawn_fine_end_resistor_moved_by_10_nm_fails() {
    let mut d = drawn("fine_end", false);
    let found = survey(&d);
    let end = (0..found.bodies.len())
        .filter(|&u| !found.dummies[u])
        .map(|u| found.bodies[u])
        .min_by_key(|b| b.height())
        .unwrap();
    // across the row, since the end resistors bound the array along it and a move along it
    // would carry the array centre with it
    move_unit(&mut d, end, 0, 5);
    let report = check(&d, "fine_end5");
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    assert!(report.lines()[2].contains("worst 5.0 nm"));
    move_unit(&mut d, shifted(&end, 0, 5), 0, 5);
    let report = check(&d, "fine_end10");
    assert_eq!(report.failed(), ["centroid"], "{:#?}", report.lines());
    assert!(report.lines()[2].contains("worst 10.0 nm"));
}

#[test]
fn drawn_coarse_link_longer_by_110_nm_fails_and_by_90_nm_passes() {
    let report = check(&lengthen_link(&drawn("coarse_link110", true), 110), "coarse_link110");
    assert_eq!(report.failed(), ["links"], "{:#?}", report.lines());
    assert!(report.lines()[3].contains("spread 0.110 um"));
    let report = check(&lengthen_link(&drawn("coarse_link90", true), 90), "coarse_link90");
    assert!(report.failed().is_empty(), "{:#?}", report.lines());
    assert!(report.lines()[3].contains("spread 0.090 um"));
}

