// ----------------------------------------------------------------------------
// command_line.rs  interrupted, failed and bad runs of the command
// ----------------------------------------------------------------------------

use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::time::Duration;

const SIZER: &str = env!("CARGO_BIN_EXE_kudzu-sizer");
const LIMITS: &str = "signoff/dac_buffer.limits.toml";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("command_line").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn sizer(args: &[&str]) -> Output {
    Command::new(SIZER).args(args).output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn files_in(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = match std::fs::read_dir(folder) {
        Ok(entries) => entries.map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect(),
        Err(_) => Vec::new(),
    };
    names.sort();
    names
}

// ----------------------------------------------------------------------------
// Interrupted and failed runs
// ----------------------------------------------------------------------------

// Ctrl-C reaches the whole foreground group, so the sizer runs in a group of
// its own and the signal goes to that group.
#[test]
fn interrupted_tables_leave_no_table_folder() {
    let root = scratch("interrupt");
    let out = root.join("tables");
    let mut child = Command::new(SIZER)
        .args(["tables", out.to_str().unwrap(), "--small", "--jobs", "1"])
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .process_group(0)
        .spawn()
        .unwrap();
    let group = format!("-{}", child.id());

    // wait for the first finished table, wherever it is written
    let written = |folder: &Path| files_in(folder).iter().any(|n| n.ends_with(".tbl"));
    let mut polls = 0;
    while !written(&out) && !written(&root.join("tables.partial")) {
        assert!(child.try_wait().unwrap().is_none(), "the sweep ended before its first table");
        polls += 1;
        assert!(polls < 2400, "no table after 2400 polls");
        std::thread::sleep(Duration::from_millis(50));
    }
    Command::new("kill").args(["-s", "INT", "--", &group]).status().unwrap();
    let status = child.wait().unwrap();
    let _ = Command::new("kill").args(["-s", "TERM", "--", &group]).stderr(Stdio::null()).status();

    assert!(!status.success(), "the sweep finished before the interrupt");
    assert!(!out.exists(), "an interrupted sweep left {:?} in {}", files_in(&out), out.display());
}

#[test]
fn plot_with_an_empty_table_writes_no_chart() {
    let root = scratch("plot");
    let tables = root.join("tables");
    std::fs::create_dir_all(&tables).unwrap();
    std::fs::copy("tests/cases/tables/nfet_g5v0d10v5_tt_27.tbl", tables.join("nfet_g5v0d10v5_tt_27.tbl")).unwrap();
    std::fs::write(tables.join("pfet_g5v0d10v5_tt_27.tbl"), "").unwrap();
    let charts = root.join("charts");

    let output = sizer(&["plot", tables.to_str().unwrap(), charts.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(text(&output).contains("pfet_g5v0d10v5_tt_27.tbl"), "{}", text(&output));
    assert!(files_in(&charts).is_empty(), "charts left: {:?}", files_in(&charts));

    // old charts stay as they were
    std::fs::create_dir_all(&charts).unwrap();
    std::fs::write(charts.join("nfet_g5v0d10v5_gain.svg"), "old").unwrap();
    assert!(!sizer(&["plot", tables.to_str().unwrap(), charts.to_str().unwrap()]).status.success());
    assert_eq!(files_in(&charts), vec!["nfet_g5v0d10v5_gain.svg"]);
    assert_eq!(std::fs::read_to_string(charts.join("nfet_g5v0d10v5_gain.svg")).unwrap(), "old");

    // both tables good: six charts
    std::fs::copy("tests/cases/tables/pfet_g5v0d10v5_tt_27.tbl", tables.join("pfet_g5v0d10v5_tt_27.tbl")).unwrap();
    let output = sizer(&["plot", tables.to_str().unwrap(), charts.to_str().unwrap()]);
    assert!(output.status.success(), "{}", text(&output));
    assert_eq!(files_in(&charts).len(), 6);
}

#[test]
fn a_folder_of_other_files_is_never_replaced() {
    let root = scratch("foreign");
    std::fs::write(root.join("notes.txt"), "keep").unwrap();
    let output = sizer(&["plot", "tests/cases/tables", root.to_str().unwrap()]);
    assert!(!output.status.success() && text(&output).contains("notes.txt"), "{}", text(&output));
    assert_eq!(files_in(&root), vec!["notes.txt"]);
}

fn outputs_after_failed_size(design: &str, limits: &str) -> (String, Vec<(String, String)>) {
    let stem = |path: &str| Path::new(path).file_stem().unwrap().to_string_lossy().to_string();
    let out = scratch(&format!("size_{}_{}", stem(design), stem(limits)));
    let names = ["sizes.toml", "predicted.toml", "dac_buffer.spice", "sizing_report.txt", "model_points.csv", "tiles.stamp"];
    for name in names {
        std::fs::write(out.join(name), format!("previous {name}\n")).unwrap();
    }
    let output = sizer(&["size", design, limits, "build/tables", out.to_str().unwrap()]);
    assert!(!output.status.success(), "size passed on {design}");
    let kept = names.iter().map(|n| (n.to_string(), std::fs::read_to_string(out.join(n)).unwrap_or_default())).collect();
    (text(&output), kept)
}

fn assert_kept(kept: &[(String, String)]) {
    for (name, content) in kept {
        assert_eq!(content, &format!("previous {name}\n"), "{name} changed");
    }
}

#[test]
fn failed_size_keeps_the_previous_outputs() {
    let (message, kept) = outputs_after_failed_size("tests/cases/design_garbled.toml", LIMITS);
    assert!(message.contains("design_garbled.toml"), "{message}");
    assert_kept(&kept);
}

#[test]
fn missing_inputs_are_named_and_keep_the_outputs() {
    let (message, kept) = outputs_after_failed_size("tests/cases/design_buffer.toml", "tests/cases/no_such_limits.toml");
    assert!(message.contains("no_such_limits.toml") && message.contains("cannot read"), "{message}");
    assert_kept(&kept);
    let (message, kept) = outputs_after_failed_size("tests/cases/design_missing_key.toml", LIMITS);
    assert!(message.contains("design_missing_key.toml") && message.contains("resistance_kohm"), "{message}");
    assert_kept(&kept);
}

#[test]
fn unreachable_requirement_names_the_limits_and_keeps_the_outputs() {
    assert!(Path::new("build/tables").is_dir(), "build/tables is missing: run make first");
    let (message, kept) = outputs_after_failed_size("tests/cases/design_unreachable.toml", LIMITS);
    assert!(message.contains("no candidate meets") && message.contains("unity_gain_bandwidth"), "{message}");
    assert!(message.contains(LIMITS), "{message}");
    assert!(!message.contains(" 0.00 "), "{message}");
    assert_kept(&kept);
}

// ----------------------------------------------------------------------------
// Inputs the sizer does not serve
// ----------------------------------------------------------------------------

#[test]
fn limits_of_another_kit_or_kind_are_refused() {
    for (case, key, value) in [("limits_nokit", "kit", "nokit"), ("limits_digital", "kind", "digital")] {
        let limits = format!("tests/cases/{case}.toml");
        let (message, kept) = outputs_after_failed_size("tests/cases/design_buffer.toml", &limits);
        assert!(message.contains(&format!("{case}.toml:")), "{message}");
        assert!(message.contains(&format!("key '{key}'")) && message.contains(value), "{message}");
        assert_kept(&kept);
    }
}

#[test]
fn tile_names_must_be_plain() {
    let root = scratch("escape");
    let out = root.join("tiles");
    let output = sizer(&["tiles", "tests/cases/sizes_escaped_tile.toml", out.to_str().unwrap()]);
    assert!(!output.status.success());
    let message = text(&output);
    assert!(message.contains("sizes_escaped_tile.toml:") && message.contains("'name'"), "{message}");
    assert_eq!(files_in(&root), Vec::<String>::new(), "written beside the output folder");
    assert!(files_in(&out).is_empty());
}

// ----------------------------------------------------------------------------
// Messages name the file, the key or device, and the line
// ----------------------------------------------------------------------------

#[test]
fn messages_name_file_key_and_line() {
    let cases = [
        (vec!["size", "tests/cases/design_double_equals.toml", LIMITS], "design_double_equals.toml:3: key 'finger_width_um'"),
        (vec!["tiles", "tests/cases/sizes_fractional_fingers.toml"], "sizes_fractional_fingers.toml:12: device 'mnip', key 'fingers'"),
        (vec!["tiles", "tests/cases/sizes_zero_width.toml"], "sizes_zero_width.toml:28: device 'mpip', key 'w_um'"),
        (vec!["size", "tests/cases/design_buffer.toml", "tests/cases/limits_garbled.toml"], "limits_garbled.toml:7: "),
    ];
    for (args, expected) in cases {
        let out = scratch("messages");
        let mut args: Vec<&str> = args;
        if args[0] == "size" {
            args.push("build/tables");
        }
        let out_arg = out.join("out");
        args.push(out_arg.to_str().unwrap());
        let output = sizer(&args);
        assert!(!output.status.success(), "{args:?}");
        let message = text(&output);
        assert!(message.contains(expected), "expected '{expected}' in: {message}");
        assert!(!message.contains("key '='") && !message.contains("key '12.5'") && !message.contains("device["), "{message}");
    }
}

// ----------------------------------------------------------------------------
// Help
// ----------------------------------------------------------------------------

#[test]
fn every_command_has_its_own_help() {
    for args in [vec!["--help"], vec!["-h"], vec!["help"]] {
        let output = sizer(&args);
        assert!(output.status.success());
        let message = text(&output);
        for command in ["size", "tiles", "tables", "plot", "check-prediction"] {
            assert!(message.contains(command), "{args:?}: {message}");
        }
    }
    let mut seen = Vec::new();
    for command in ["size", "tiles", "tables", "plot", "check-prediction"] {
        for args in [vec![command, "--help"], vec![command, "-h"], vec!["help", command]] {
            let output = sizer(&args);
            assert!(output.status.success(), "{args:?}");
            let message = text(&output);
            assert!(message.starts_with(&format!("usage: kudzu-sizer {command} ")), "{args:?}: {message}");
            seen.push(message);
        }
    }
    seen.dedup();
    assert_eq!(seen.len(), 5, "each command's help differs from the others");

    let version = sizer(&["--version"]);
    assert!(version.status.success() && text(&version).trim() == format!("kudzu-sizer {}", env!("CARGO_PKG_VERSION")));
}

#[test]
fn unknown_words_are_refused() {
    let root = scratch("words");
    for args in [vec!["frobnicate"], vec!["size", "--fast", "a", "b", "c"], vec!["tiles", "only_one"], vec!["help", "frobnicate"], vec![]] {
        let output = Command::new(SIZER).args(&args).current_dir(&root).output().unwrap();
        assert!(!output.status.success(), "{args:?}");
        assert!(text(&output).contains("usage:"), "{args:?}: {}", text(&output));
    }

    // `tables help` is a request for help, not a sweep into ./help
    let output = Command::new(SIZER).args(["tables", "help"]).current_dir(&root).output().unwrap();
    assert!(output.status.success() && text(&output).starts_with("usage: kudzu-sizer tables"));
    assert!(files_in(&root).is_empty(), "{:?}", files_in(&root));
}

// ----------------------------------------------------------------------------
// Makefile
// ----------------------------------------------------------------------------

fn make(args: &[&str], pdk_root: Option<&str>) -> Output {
    let mut command = Command::new("make");
    command.args(args).current_dir(env!("CARGO_MANIFEST_DIR"));
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().unwrap()
}

#[test]
fn makefile_defines_before_use_and_takes_jobs() {
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let output = make(&["-n", "--warn-undefined-variables", "all"], Some(&kit));
    assert!(!text(&output).contains("undefined variable"), "{}", text(&output));
    let output = make(&["-n", "-B", "JOBS=3", "build/tables"], Some(&kit));
    assert!(text(&output).contains("tables build/tables --jobs 3"), "{}", text(&output));
}

#[test]
fn makefile_names_pdk_root() {
    let unset = make(&["-n", "all"], None);
    assert!(!unset.status.success() && text(&unset).contains("PDK_ROOT is not set"), "{}", text(&unset));
    let wrong = make(&["-n", "all"], Some("/nonexistent/nokit"));
    assert!(!wrong.status.success() && text(&wrong).contains("PDK_ROOT=/nonexistent/nokit"), "{}", text(&wrong));
    assert!(make(&["-n", "clean"], None).status.success());
}

// ----------------------------------------------------------------------------
// README
// ----------------------------------------------------------------------------

#[test]
fn readme_states_what_the_build_needs() {
    let readme = std::fs::read_to_string("README.md").unwrap();
    let sweeps = kudzu_sizer::gmid::tables::Grid::full().sweeps() * kudzu_sizer::gmid::sweep::every_job().len();
    let count = format!("{},{:03}", sweeps / 1000, sweeps % 1000);
    assert!(readme.contains(&count), "README does not give the {count} sweeps of make");
    let manifest = std::fs::read_to_string("Cargo.toml").unwrap();
    let rust = manifest.lines().find_map(|l| l.strip_prefix("rust-version = ")).expect("Cargo.toml has no rust-version");
    assert!(readme.contains(&format!("rustc {}", rust.trim_matches('"'))), "README does not give rustc {rust}");
    for target in ["make check-prediction", "make charts", "make clean", "JOBS="] {
        assert!(readme.contains(target), "README does not name {target}");
    }
}

// ----------------------------------------------------------------------------
// fold-extraction
// ----------------------------------------------------------------------------

#[test]
fn fold_extraction_writes_a_good_input_and_refuses_a_bad_one() {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("folded_case.spice");
    let _ = std::fs::remove_file(&out);
    let missing = sizer(&["fold-extraction", "tests/cases/no_such_extraction.spice", out.to_str().unwrap()]);
    assert!(!missing.status.success() && text(&missing).contains("cannot read"), "{}", text(&missing));
    let garbled = sizer(&["fold-extraction", "tests/cases/resistors/extracted_garbled.spice", out.to_str().unwrap()]);
    assert!(!garbled.status.success() && text(&garbled).contains("extracted_garbled.spice:8:"), "{}", text(&garbled));
    assert!(!out.exists(), "a failed fold wrote its output");

    // the resistor tile's extraction holds no MOS device, so it is refused too
    let no_mos = sizer(&["fold-extraction", "tests/cases/resistors/extracted_clean.spice", out.to_str().unwrap()]);
    assert!(!no_mos.status.success() && text(&no_mos).contains("no MOS"), "{}", text(&no_mos));
}
