use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use bohtap::cells::{self, Cell, pair};
use bohtap::design::Design;
use bohtap::tech::Kit;
use bohtap::{Error, crossings, gds, layout_check, mc, measure, netlist, size, spec, spice};

#[derive(Parser)]
#[command(
    name = "bohtap",
    about = "Sizing and generation of two-stage resistor-string DACs"
)]
struct Cli {
    /// Process kit to draw for
    #[arg(long, default_value = "ihp-sg13g2", global = true)]
    kit: String,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write one SPICE file per cell: the drawn library and the dac8 hierarchy of a design
    Netlist {
        #[arg(long, default_value = "build/cells")]
        out: PathBuf,
        #[arg(long, default_value = "design/dac8.toml")]
        design: PathBuf,
        /// Write the transmission gates of the switch sweep instead of the library
        #[arg(long)]
        grid: bool,
    },
    /// Write one GDS file per drawn cell
    Layout {
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
        #[arg(long, default_value = "design/dac8.toml")]
        design: PathBuf,
        /// Draw the transmission gates of the switch sweep instead of the library
        #[arg(long)]
        grid: bool,
    },
    /// List the drawn cells of the library
    Cells {
        #[arg(long, default_value = "design/dac8.toml")]
        design: PathBuf,
    },
    /// Print a bench's figures from what its deck wrote
    Measure {
        #[command(subcommand)]
        bench: Bench,
    },
    /// List the switch sweep grid: file stem and cell name
    Grid,
    /// Choose the string resistors, switches and select style from the switch sweep
    Size {
        #[arg(long, default_value = "build/ron")]
        sweep: PathBuf,
        /// Ramp terms of the VREF current, one table a corner (make ramp)
        #[arg(long, default_value = "build/ramp")]
        ramps: PathBuf,
        #[arg(long, default_value = "signoff/dac8.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "design/dac8.toml")]
        out: PathBuf,
        /// Highest VREFL to size for, V (0 to 0.6)
        #[arg(long, default_value_t = size::VREFL_RANGE.1)]
        vrefl_max: f64,
        /// Read only these switch sizes of the grid (for a reduced sweep)
        #[arg(long, value_delimiter = ',')]
        stems: Vec<String>,
        /// Try only these coarse unit lengths, nm (for a reduced search)
        #[arg(long, value_delimiter = ',')]
        lengths: Vec<i32>,
    },
    /// List the corners of a limits file: name process vdd temp res cap vref
    Corners {
        #[arg(default_value = "signoff/dac8.limits.toml")]
        limits: PathBuf,
    },
    /// Print the model's figures for a design at one corner, VREFL at 0 V
    Predict {
        #[arg(long)]
        design: PathBuf,
        #[arg(long, default_value = "build/ron")]
        sweep: PathBuf,
        #[arg(long, default_value = "signoff/dac8.limits.toml")]
        limits: PathBuf,
        #[arg(long)]
        corner: String,
    },
    /// Write the table of the corner crossings from their run folders
    Crossings {
        #[arg(long, default_value = "build/crossings")]
        runs: PathBuf,
        #[arg(long, default_value = "tb/crossings.txt")]
        list: PathBuf,
        #[arg(long, default_value = "signoff/dac8.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "doc/crossings.rst")]
        out: PathBuf,
    },
    /// Summarise the samples of make mc and make mc-units into a document
    Mc {
        #[arg(long, default_value = "build/mc")]
        runs: PathBuf,
        #[arg(long, default_value = "build/mc_units")]
        units: PathBuf,
        #[arg(long, default_value = "design/dac8.toml")]
        design: PathBuf,
        #[arg(long, default_value = "signoff/dac8.limits.toml")]
        limits: PathBuf,
        /// Samples asked at every corner
        #[arg(long, default_value_t = 500)]
        samples: u32,
        #[arg(long, default_value = "doc/monte_carlo.rst")]
        out: PathBuf,
    },
    /// Compare the two units of coarse segment 8 in a mismatch run and a run without mismatch
    McUnits { nominal: PathBuf, sample: PathBuf },
    /// Check a string cell's GDS for its ring, dummies, common centroid and equal links
    CheckLayout { gds: PathBuf },
}

#[derive(Subcommand)]
enum Bench {
    /// INL, DNL and monotonicity of the 256 codes that the static deck wrote
    Static { file: PathBuf },
    /// Major-carry DNL from the codes that the carry deck wrote
    Carry {
        file: PathBuf,
        /// Also print the DNL of each carry
        #[arg(long)]
        each: bool,
    },
    /// Settling time of every step that the settle deck wrote
    Settle { dir: PathBuf },
    /// Mean and sample sigma of the INL at code 128, one file of "code volts" lines a mismatch sample
    Midscale { files: Vec<PathBuf> },
    /// Largest change of OUT from one run of a deck to another, in LSB of the first run's endpoints
    Agree {
        before: PathBuf,
        after: PathBuf,
        /// Largest change allowed, LSB
        #[arg(long)]
        within: f64,
    },
}

fn create(dir: &Path) -> Result<(), Error> {
    fs::create_dir_all(dir).map_err(|source| Error::Io {
        path: dir.to_path_buf(),
        source,
    })
}

fn grid_cells(kit: Kit) -> Result<Vec<Cell>, Error> {
    cells::sweep_grid()
        .iter()
        .map(|p| pair::tg(kit, p.width, p.length, p.fingers))
        .collect()
}

fn run(cli: Cli) -> Result<(), Error> {
    let kit = Kit::from_name(&cli.kit)?;
    match cli.command {
        Command::Netlist { out, design, grid } => {
            // everything is made before the first file is written
            let mut files: Vec<(String, String)> = Vec::new();
            if grid {
                for cell in &grid_cells(kit)? {
                    files.push((cell.name.clone(), spice::netlist(&[cell])));
                }
            } else {
                let design = Design::read(&design)?;
                let library = cells::library(kit, &design)?;
                for cell in &library {
                    let parts = cells::with_parts(&library, cell)?;
                    files.push((cell.name.clone(), spice::netlist(&parts)));
                }
                let all = netlist::hierarchy(kit, &design)?;
                for cell in &all {
                    if !files.iter().any(|(name, _)| *name == cell.name) {
                        files.push((cell.name.clone(), netlist::file_of(&all, &cell.name)?));
                    }
                }
            }
            create(&out)?;
            for (name, text) in files {
                let path = out.join(format!("{name}.spice"));
                fs::write(&path, text).map_err(|source| Error::Io { path, source })?;
            }
        }
        Command::Layout { out, design, grid } => {
            let chosen = if grid {
                grid_cells(kit)?
            } else {
                cells::library(kit, &Design::read(&design)?)?
            };
            create(&out)?;
            for cell in &chosen {
                gds::write(&[cell], &out.join(format!("{}.gds", cell.name)))?;
            }
        }
        Command::Cells { design } => {
            for cell in &cells::library(kit, &Design::read(&design)?)? {
                println!("{}", cell.name);
            }
        }
        Command::Measure { bench } => {
            // the bound of agree is checked once its figures are out
            let mut bound = None;
            let figures = match bench {
                Bench::Static { file } => measure::static_figures(&file)?,
                Bench::Carry { file, each } => measure::carry_figures(&file, each)?,
                Bench::Settle { dir } => {
                    measure::settle_figures(&dir, &bohtap::model::dynamic::SETTLE_STEPS)?
                }
                Bench::Midscale { files } => measure::midscale_figures(&files)?,
                Bench::Agree {
                    before,
                    after,
                    within,
                } => {
                    let agreement = measure::agreement(&before, &after)?;
                    let figures = agreement.figures();
                    bound = Some((agreement, within));
                    figures
                }
            };
            for (name, value) in figures {
                println!("{name} = {value}");
            }
            if let Some((agreement, within)) = bound {
                agreement.within(within)?;
            }
        }
        Command::Grid => {
            for (point, cell) in cells::sweep_grid().iter().zip(grid_cells(kit)?) {
                println!("{} {}", point.stem(), cell.name);
            }
        }
        Command::Size {
            sweep,
            ramps,
            limits,
            out,
            stems,
            lengths,
            vrefl_max,
        } => {
            let only: Vec<&str> = stems.iter().map(String::as_str).collect();
            let context = size::Context::load_range(
                &limits,
                &sweep,
                (!only.is_empty()).then_some(only.as_slice()),
                vrefl_max,
            )?
            .with_ramps(&ramps)?;
            let tried = if lengths.is_empty() {
                size::COARSE_LENGTHS.to_vec()
            } else {
                lengths.clone()
            };
            let outcome = size::search(&context, &tried)?;
            let report = outcome.report(&context);
            print!("{report}");
            let design = outcome.design(&context, &sweep);
            if let Some(parent) = out.parent() {
                create(parent)?;
            }
            let mut command = format!(
                "bohtap size --sweep {} --ramps {} --limits {} --out {} --vrefl-max {}",
                sweep.display(),
                ramps.display(),
                limits.display(),
                out.display(),
                vrefl_max
            );
            if !lengths.is_empty() {
                let list: Vec<String> = lengths.iter().map(|l| l.to_string()).collect();
                command.push_str(&format!(" --lengths {}", list.join(",")));
            }
            if !stems.is_empty() {
                command.push_str(&format!(" --stems {}", stems.join(",")));
            }
            fs::write(&out, design.to_toml(&command)).map_err(|source| Error::Io {
                path: out.clone(),
                source,
            })?;
            let report_path = out.with_extension("report");
            let header = format!("# Generated by `{command}`; do not edit.\n\n");
            fs::write(&report_path, header + &report).map_err(|source| Error::Io {
                path: report_path,
                source,
            })?;
            if !outcome.failing.is_empty() {
                let rows: Vec<String> = outcome
                    .failing
                    .iter()
                    .map(|c| {
                        format!(
                            "{} at {}, VREFL {:.3} V, by {:.4} ({:.4} against {:.4})",
                            c.row,
                            c.corner,
                            c.vrefl,
                            c.value - c.bound,
                            c.value,
                            c.bound
                        )
                    })
                    .collect();
                return Err(Error::Model(format!(
                    "no point meets every margin; the best fails {}",
                    rows.join("; ")
                )));
            }
        }
        Command::Predict {
            design,
            sweep,
            limits,
            corner,
        } => {
            let design = Design::read(&design)?;
            let context = size::Context::for_design(&limits, &sweep, &design)?;
            for (name, value) in size::predictions(&design, &context, &corner)? {
                println!("{name} = {value}");
            }
        }
        Command::Corners { limits } => {
            for c in spec::corners(&limits)? {
                println!(
                    "{} {} {} {} {} {} {}",
                    c.name,
                    c.process,
                    c.vdd,
                    c.temp,
                    c.res,
                    c.cap,
                    c.vref()
                );
            }
        }
        Command::Crossings {
            runs,
            list,
            limits,
            out,
        } => {
            let table = crossings::write(&runs, &list, &limits, &out)?;
            println!(
                "{}: {} crossings, every row met",
                out.display(),
                table.lines.len()
            );
        }
        Command::Mc {
            runs,
            units,
            design,
            limits,
            samples,
            out,
        } => {
            print!(
                "{}",
                mc::summarise(&mc::Options {
                    runs,
                    units,
                    design,
                    limits,
                    samples,
                    out,
                })?
            );
        }
        Command::McUnits { nominal, sample } => {
            let check = mc::units_check(&nominal, &sample)?;
            for line in check.lines() {
                println!("{line}");
            }
            let misses = check.misses();
            if !misses.is_empty() {
                return Err(Error::Model(misses.join("; ")));
            }
        }
        Command::CheckLayout { gds } => {
            let report = layout_check::check_file(&gds)?;
            for line in report.lines() {
                println!("{line}");
            }
            let failed = report.failed();
            if !failed.is_empty() {
                return Err(Error::Gds {
                    path: gds,
                    reason: format!("{} missed", failed.join(", ")),
                });
            }
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("bohtap: {e}");
            ExitCode::FAILURE
        }
    }
}
