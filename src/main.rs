use anyhow::Result;
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;

use imsettle::{app, interrupt};
use imsettle::device_models;
use imsettle::netlist::Kind;
use imsettle::results::Benches;

#[derive(Parser)]
#[command(name = "imsettle", version, about = "Characterises sky130_fd_sc_hd sequential cells with ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Extract C-only netlists from the kit layout with Magic and compare their transistors with the kit netlist
    #[command(after_help = "Example:\n  imsettle extract --cells dfxtp_2,inv_1")]
    Extract(ExtractArgs),
    /// Simulate the benches of each cell and write build/results
    #[command(after_help = "Examples:\n  imsettle measure --corner tt_025C_1v80 --cells dfxtp_2\n  imsettle measure --corner ss_100C_1v60 --cells dfxtp_2 --models discrete --benches clock-to-q")]
    Measure(MeasureArgs),
    /// Find the metastable point and sweep near it, with the setup search that seeds it
    #[command(after_help = "Example:\n  imsettle metastability --corner tt_025C_1v80 --cells dfxtp_2 --edges rise")]
    Metastability(MetaArgs),
    /// Write Liberty from the results, without simulating
    #[command(after_help = "Example:\n  imsettle model --corner tt_025C_1v80 --cells dfxtp_2")]
    Model(RunArgs),
    /// Compare the results with the kit's shipped tables
    #[command(after_help = "Example:\n  imsettle report --corner tt_025C_1v80 --cells dfxtp_2")]
    Report(RunArgs),
    /// Check the written models against fresh simulations
    #[command(after_help = "Example:\n  imsettle verify --corner tt_025C_1v80 --cells dfxtp_2 --checks committed_tau")]
    Verify(VerifyArgs),
    /// Measure, model, report and verify in order
    #[command(after_help = "Example:\n  imsettle run --corner tt_025C_1v80 --cells dfxtp_2,dlxtp_1 --workers 2")]
    Run(RunArgs),
}

#[derive(Args)]
struct ExtractArgs {
    /// cells by short or full name, separated by commas
    #[arg(long, value_delimiter = ',', default_value = "dfxtp_2,dfrtp_1,sdfxtp_4,edfxtp_1,dfsbp_1,dlxtp_1,inv_1")]
    cells: Vec<String>,
    /// folder for the netlists
    #[arg(long, default_value = "netlists")]
    out: PathBuf,
}

#[derive(Args)]
struct RunArgs {
    /// corner name as the sign-off limits list it
    #[arg(long, default_value = "tt_025C_1v80")]
    corner: String,
    /// cells by short or full name, separated by commas
    #[arg(long, value_delimiter = ',', default_value = "dfxtp_2")]
    cells: Vec<String>,
    /// netlist to characterise
    #[arg(long, value_enum, default_value = "extracted")]
    netlist: Kind,
    /// device models: the continuous set that the sign-off simulates, or the kit's discrete set,
    /// whose outputs go under build/discrete/ for comparison only
    #[arg(long, value_enum, default_value = "combined")]
    models: device_models::Set,
    /// ngspice processes at once (default: the processors this process may use)
    #[arg(long)]
    workers: Option<usize>,
}

#[derive(Args)]
struct MeasureArgs {
    #[command(flatten)]
    run: RunArgs,
    /// benches to run: all of them, or the clock-to-Q tables alone for a comparison with the
    /// shipped tables, which no library is made from
    #[arg(long, value_enum, default_value = "all")]
    benches: Benches,
}

#[derive(Args)]
struct MetaArgs {
    #[command(flatten)]
    run: RunArgs,
    /// edges of the data pin, separated by commas
    #[arg(long, value_delimiter = ',', default_value = "rise,fall")]
    edges: Vec<String>,
}

#[derive(Args)]
struct VerifyArgs {
    #[command(flatten)]
    run: RunArgs,
    /// checks to run, separated by commas: leakage_ground, capacitance_second_method, bench_history,
    /// second_bench, pulse_midpoints, fo4_ring, denser_tau, unseen_points, mtbf_recompute, committed_tau, mapping, timed_paths
    #[arg(long, value_delimiter = ',', default_value = "all")]
    checks: Vec<String>,
}

impl RunArgs {
    fn options(&self) -> Result<imsettle::options::Options> {
        imsettle::options::Options::new(&self.corner, &self.cells, self.netlist, self.models, self.workers)
    }
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = interrupt::install() {
        eprintln!("imsettle: error: {error:#}");
        std::process::exit(1);
    }
    let done = match cli.command {
        Command::Extract(args) => app::extract(&args.cells, &args.out),
        Command::Measure(args) => args.run.options().and_then(|options| app::measure(&options, args.benches)),
        Command::Metastability(args) => args.run.options().and_then(|options| app::metastability(&options, &args.edges)),
        Command::Model(args) => args.options().and_then(|options| app::model(&options)),
        Command::Report(args) => args.options().and_then(|options| app::report(&options)),
        Command::Verify(args) => args.run.options().and_then(|options| app::verify(&options, &args.checks)),
        Command::Run(args) => args.options().and_then(|options| app::run(&options)),
    };
    match done {
        Ok(()) => interrupt::exit(0),
        Err(error) => interrupt::fail(&error),
    }
}
