// ----------------------------------------------------------------------------
// main.rs          kudzu-sizer command line
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use kudzu_sizer::gmid::{plot, sweep, tables};
use kudzu_sizer::layout::{extracted, netlist, resistor_check, tiles};
use kudzu_sizer::publish;
use kudzu_sizer::sizing::{prediction, sizer};

// ----------------------------------------------------------------------------
// Help
// ----------------------------------------------------------------------------

const USAGE: &str = "usage: kudzu-sizer COMMAND ARGUMENTS

commands:
  size              size the buffer from its design file, limits and tables
  tiles             draw the matched tiles of a sizing database
  tables            sweep the gm/ID tables with ngspice
  plot              draw the design charts of the typical tables
  check-prediction  compare the sizer's predictions with ngspice
  check-resistors   compare extracted resistor strings with the schematic
  fold-extraction   fold an extraction's fingers and unit strings into devices
  help COMMAND      the arguments of one command

  kudzu-sizer --version";

struct Command {
    name: &'static str,
    help: &'static str,
}

const COMMANDS: [Command; 7] = [
    Command {
        name: "size",
        help: "usage: kudzu-sizer size DESIGN.toml LIMITS.toml TABLEDIR OUTDIR

Sizes the class-AB buffer for every corner of LIMITS.toml from the gm/ID
tables in TABLEDIR and writes sizes.toml, predicted.toml, dac_buffer.spice,
sizing_report.txt and model_points.csv to OUTDIR. A failed run leaves the
previous outputs in OUTDIR as they were.

  DESIGN.toml   design file (topology, load, finger width, margins, L grid)
  LIMITS.toml   locked limits file of kit sky130 and kind analog
  TABLEDIR      folder of the 18 tables written by `kudzu-sizer tables`
  OUTDIR        output folder, made when missing",
    },
    Command {
        name: "tiles",
        help: "usage: kudzu-sizer tiles SIZES.toml OUTDIR

Draws every tile of the sizing database (the matched MOS arrays, the
resistor strings, the Miller plates and the bias) and writes its GDS, LEF,
netlist and placement report to OUTDIR. Then places and routes the tiles in
the top cell dac_buffer with its guard ring and writes its GDS, LEF and
floorplan report (dac_buffer.placement.txt). Prints each cell's area.

  SIZES.toml    sizing database written by `kudzu-sizer size`
  OUTDIR        output folder, made when missing",
    },
    Command {
        name: "tables",
        help: "usage: kudzu-sizer tables OUTDIR [--small] [--jobs N] [--deck FILE]

Sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 with ngspice at tt, ss and ff and
at -40, 27 and 125 C, one ngspice process for each of the 18 tables. The
tables are written to OUTDIR.partial, which is renamed to OUTDIR only when
every table is complete. An existing OUTDIR is replaced only when it holds
nothing but tables. PDK_ROOT must hold sky130A.

  OUTDIR        output folder
  --small       the two typical tables on a small grid, for the unit tests
  --jobs N      ngspice processes at once (default: the number of cores)
  --deck FILE   sweep deck (default: benches/table_sweep.sp)",
    },
    Command {
        name: "plot",
        help: "usage: kudzu-sizer plot TABLEDIR OUTDIR

Draws ID/W, gm/gds and transit frequency against gm/ID for both devices
from the typical tables, six SVG charts in all. OUTDIR is written whole or
left as it was.

  TABLEDIR      folder of tables written by `kudzu-sizer tables`
  OUTDIR        output folder for the charts",
    },
    Command {
        name: "check-prediction",
        help: "usage: kudzu-sizer check-prediction BUILDDIR

Simulates the buffer netlist of BUILDDIR with ngspice at tt, 3.3 V, 27 C and
compares input gm, open-loop gain and UGB with predicted.toml, and the supply
current at ff, -40 C, 3.6 V with the output at VDD - 0.3 V. Prints 'outside'
and fails for a figure more than 20% from ngspice (10% for the current).

  BUILDDIR      folder written by `kudzu-sizer size`",
    },
    Command {
        name: "check-resistors",
        help: "usage: kudzu-sizer check-resistors EXTRACTED SCHEMATIC

Follows each resistor of the schematic netlist as a string of res_xhigh_po
units between its two end nets in the extracted netlist, and compares the
units in series (exactly) and each unit's width and length (within 1%).
Units with both ends on one net are taken as dummies. Prints what it found
for every resistor, and fails naming the resistor, the figure and both values.

  EXTRACTED     netlist of `signoff extract CONFIG resistors`
  SCHEMATIC     the tile's netlist written by `kudzu-sizer tiles`",
    },
    Command {
        name: "fold-extraction",
        help: "usage: kudzu-sizer fold-extraction EXTRACTED OUT

Writes Magic's extraction of a block with its parallel fingers folded into
one device each (m and mult set to the finger count, junctions summed) and
each res_xhigh_po unit string folded into one body of the string's value at
the typical sheet. Every net and every parasitic capacitor is kept; one on a
string's inner net moves to the nearer end of the string.

  EXTRACTED     netlist of `signoff extract CONFIG CELL`
  OUT           folded netlist, written whole or not at all",
    },
];

fn help_of(name: &str) -> Option<&'static str> {
    COMMANDS.iter().find(|c| c.name == name).map(|c| c.help)
}

fn asks_for_help(word: &str) -> bool {
    matches!(word, "--help" | "-h" | "help")
}

// Positional arguments of a command; a word that looks like an option is refused
fn positional<'a>(command: &str, args: &'a [String], count: usize) -> Result<&'a [String], String> {
    if let Some(option) = args.iter().find(|a| a.starts_with('-')) {
        return Err(format!("{command}: unknown option '{option}'\n\n{}", help_of(command).unwrap()));
    }
    if args.len() != count {
        return Err(format!("{command}: {count} arguments expected, {} given\n\n{}", args.len(), help_of(command).unwrap()));
    }
    Ok(args)
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

fn tiles_command(sizes: &str, out: &str) -> Result<(), String> {
    let (views, whole) = tiles::write(Path::new(sizes), Path::new(out))?;
    for v in &views {
        println!("{:<14} {:>10.1} um2", v.name, v.area_um2);
    }
    println!("{:<14} {:>10.1} um2", whole.top.cell.name, whole.top.cell.area_um2());
    Ok(())
}

fn fold_extraction(input: &str, output: &str) -> Result<(), String> {
    let text = std::fs::read_to_string(input).map_err(|e| format!("cannot read {input}: {e}"))?;
    let mut all = netlist::parse(&text, input)?;
    if all.len() != 1 {
        return Err(format!("{input}: {} subcircuits, not one block", all.len()));
    }
    let folded = extracted::fold(&all.remove(0))?;
    let path = Path::new(output);
    let name = path.file_name().and_then(|n| n.to_str()).ok_or_else(|| format!("{output}: not a file name"))?;
    publish::files(path.parent().unwrap_or(Path::new(".")), &[(name.to_string(), folded.text.as_str())])?;
    println!("{} MOS fingers into {} devices, {} resistor units into {} bodies", folded.mos_in, folded.mos_out, folded.units_in, folded.resistors_out);
    println!("parasitic capacitance {:.1} fF kept of {:.1} fF", folded.capacitance_out * 1e15, folded.capacitance_in * 1e15);
    Ok(())
}

fn tables_command(args: &[String]) -> Result<(), String> {
    let mut out = None;
    let mut small = false;
    let mut jobs = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let mut deck = PathBuf::from("benches/table_sweep.sp");
    let mut rest = args.iter();
    let usage = help_of("tables").unwrap();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--small" => small = true,
            "--jobs" => {
                let value = rest.next().ok_or("tables: --jobs needs a count")?;
                jobs = value.parse().ok().filter(|n| *n > 0).ok_or_else(|| format!("tables: --jobs {value} is not a count"))?;
            }
            "--deck" => deck = PathBuf::from(rest.next().ok_or("tables: --deck needs a file")?),
            other if out.is_none() && !other.starts_with('-') => out = Some(PathBuf::from(other)),
            other => return Err(format!("tables: unknown argument '{other}'\n\n{usage}")),
        }
    }
    let out = out.ok_or_else(|| format!("tables: no OUTDIR given\n\n{usage}"))?;
    let (grid, list, what) = if small {
        (tables::Grid::small(), sweep::typical_jobs(), "--small ")
    } else {
        (tables::Grid::full(), sweep::every_job(), "")
    };
    let generator = format!("by `kudzu-sizer tables {what}OUTDIR` from {}", deck.display());
    publish::folder(&out, &[".tbl"], |staging| sweep::run(&list, &grid, &deck, staging, jobs, &generator))?;
    println!("{} tables in {}", list.len(), out.display());
    Ok(())
}

fn check_prediction(folder: &str) -> Result<(), String> {
    let decks = prediction::Decks {
        loop_deck: "benches/loop.sp".into(),
        op_deck: "checks/prediction_op.sp".into(),
        supply_deck: "benches/supply.sp".into(),
    };
    let (table, all) = prediction::run(Path::new(folder), &decks)?;
    print!("{table}");
    if all {
        Ok(())
    } else {
        Err("a prediction lies outside its tolerance of ngspice".into())
    }
}

fn check_resistors(extracted: &str, schematic: &str) -> Result<(), String> {
    let drawn = resistor_check::read(Path::new(extracted))?;
    let wanted = resistor_check::read(Path::new(schematic))?;
    let outcome = resistor_check::check(&drawn, &wanted, resistor_check::TOLERANCE)?;
    for line in &outcome.lines {
        println!("{line}");
    }
    if outcome.faults.is_empty() {
        return Ok(());
    }
    for fault in &outcome.faults {
        println!("fail {fault}");
    }
    Err(format!("the resistor strings differ from the schematic in {} places", outcome.faults.len()))
}

fn dispatch(command: &str, args: &[String]) -> Result<(), String> {
    match command {
        "size" => {
            let a = positional(command, args, 4)?;
            let report = sizer::run(Path::new(&a[0]), Path::new(&a[1]), Path::new(&a[2]), Path::new(&a[3]))?;
            print!("{report}");
            Ok(())
        }
        "tiles" => {
            let a = positional(command, args, 2)?;
            tiles_command(&a[0], &a[1])
        }
        "check-prediction" => {
            let a = positional(command, args, 1)?;
            check_prediction(&a[0])
        }
        "check-resistors" => {
            let a = positional(command, args, 2)?;
            check_resistors(&a[0], &a[1])
        }
        "fold-extraction" => {
            let a = positional(command, args, 2)?;
            fold_extraction(&a[0], &a[1])
        }
        "tables" => tables_command(args),
        "plot" => {
            let a = positional(command, args, 2)?;
            let count = plot::write(Path::new(&a[0]), Path::new(&a[1]))?;
            println!("{count} charts in {}", a[1]);
            Ok(())
        }
        other => Err(format!("unknown command '{other}'\n\n{USAGE}")),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.as_slice() {
        [] => Err(USAGE.to_string()),
        [only] if asks_for_help(only) => {
            println!("{USAGE}");
            Ok(())
        }
        [only] if only == "--version" || only == "-V" => {
            println!("kudzu-sizer {}", env!("CARGO_PKG_VERSION"));
            Ok(())
        }
        [first, second] if asks_for_help(first) => match help_of(second) {
            Some(help) => {
                println!("{help}");
                Ok(())
            }
            None => Err(format!("no command '{second}'\n\n{USAGE}")),
        },
        [command, rest @ ..] => match help_of(command) {
            Some(help) if rest.iter().any(|a| asks_for_help(a)) => {
                println!("{help}");
                Ok(())
            }
            _ => dispatch(command, rest),
        },
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("kudzu-sizer: {message}");
            ExitCode::FAILURE
        }
    }
}
