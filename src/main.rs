use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use bohtap::cells::{self, Cell};
use bohtap::tech::Kit;
use bohtap::{Error, gds, spice};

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
    },
    /// Write one GDS file per cell
    Layout {
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
    },
    /// List the cells of the library
    Cells,
}

fn create(dir: &Path) -> Result<(), Error> {
    fs::create_dir_all(dir).map_err(|source| Error::Io {
        path: dir.to_path_buf(),
        source,
    })
}

fn run(cli: Cli) -> Result<(), Error> {
    let kit = Kit::from_name(&cli.kit)?;
    let library: Vec<Cell> = cells::library(kit)?;
    match cli.command {
        Command::Netlist { out } => {
            create(&out)?;
            for cell in &library {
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
