use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use bohtap::cells::{self, Cell, pair};
use bohtap::tech::Kit;
use bohtap::{Error, gds, size, spec, spice};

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
    /// Write one SPICE subcircuit file per cell
    Netlist {
        #[arg(long, default_value = "build/cells")]
        out: PathBuf,
        /// Write the transmission gates of the switch sweep instead of the library
        #[arg(long)]
        grid: bool,
    },
    /// Write one GDS file per cell
    Layout {
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
    },
    /// List the cells of the library
    Cells,
    /// List the switch sweep grid: file stem and cell name
    Grid,
    /// Choose the string resistors, switches and select style from the switch sweep
    Size {
        #[arg(long, default_value = "build/ron")]
        sweep: PathBuf,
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
    },
    /// List the corners of a limits file: name process vdd temp res cap vref
    Corners {
        #[arg(default_value = "signoff/dac8.limits.toml")]
        limits: PathBuf,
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
    let library: Vec<Cell> = cells::library(kit)?;
    match cli.command {
        Command::Netlist { out, grid } => {
            create(&out)?;
            let chosen = if grid { grid_cells(kit)? } else { library };
            for cell in &chosen {
                let path = out.join(format!("{}.spice", cell.name));
                fs::write(&path, spice::netlist(&[cell]))
                    .map_err(|source| Error::Io { path, source })?;
            }
        }
        Command::Layout { out } => {
            create(&out)?;
            for cell in &library {
                gds::write(&[cell], &out.join(format!("{}.gds", cell.name)))?;
            }
        }
        Command::Cells => {
            for cell in &library {
                println!("{}", cell.name);
            }
        }
        Command::Grid => {
            for (point, cell) in cells::sweep_grid().iter().zip(grid_cells(kit)?) {
                println!("{} {}", point.stem(), cell.name);
            }
        }
        Command::Size {
            sweep,
            limits,
            out,
            stems,
            vrefl_max,
        } => {
            let only: Vec<&str> = stems.iter().map(String::as_str).collect();
            let context = size::Context::load_range(
                &limits,
                &sweep,
                (!only.is_empty()).then_some(only.as_slice()),
                vrefl_max,
            )?;
            let outcome = size::search(&context)?;
            print!("{}", outcome.report(&context));
            let design = outcome.design(&context, &sweep);
            if let Some(parent) = out.parent() {
                create(parent)?;
            }
            let command = format!(
                "bohtap size --sweep {} --limits {}",
                sweep.display(),
                limits.display()
            );
            fs::write(&out, design.to_toml(&command)).map_err(|source| Error::Io {
                path: out.clone(),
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
