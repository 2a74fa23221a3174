// ----------------------------------------------------------------------------
// common/mod.rs    ngspice runs and GDS readers shared by the tests
// ----------------------------------------------------------------------------

#![allow(dead_code)]

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsLibrary};

pub use kudzu_sizer::sizing::prediction::ngspice_errors;

// ----------------------------------------------------------------------------
// Netlists
// ----------------------------------------------------------------------------

pub fn resolve(given: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(given);
    assert!(
        path.is_file(),
        "netlist {} not found: build the buffer, or point KUDZU_BUFFER_NETLIST at one",
        path.display()
    );
    path.canonicalize().unwrap()
}

pub fn buffer() -> PathBuf {
    let given = std::env::var("KUDZU_BUFFER_NETLIST").unwrap_or_else(|_| "build/dac_buffer/dac_buffer.spice".into());
    resolve(&given)
}


// ----------------------------------------------------------------------------
// Decks and ngspice
// ----------------------------------------------------------------------------

// The wrapper takes the place of signoff at tt, 3.3 V and 27 C.
pub fn wrapper(deck: &str, netlist: &Path) -> String {
    let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(deck);
    let text = std::fs::read_to_string(&source).unwrap_or_else(|e| panic!("{}: {e}", source.display()));
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let header = kudzu_sizer::sizing::prediction::header(Path::new(&root), &kudzu_sizer::sizing::prediction::Corner::typical());
    format!("* {deck} at tt, 3.3 V, 27 C\n{header}\n.include \"{}\"\n{}\n", netlist.display(), kudzu_sizer::sizing::prediction::bench_body(&text))
}

pub fn run_ngspice(group: &str, case: &str, text: &str) -> String {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(case);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    // start-up settings as signoff gives them
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n").unwrap();
    std::fs::write(folder.join("run.sp"), text).unwrap();

    let output = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&folder)
        .env("SPICE_USERINIT_DIR", &folder)
        .output()
        .unwrap_or_else(|e| panic!("ngspice does not start: {e}"));
    let log = String::from_utf8_lossy(&output.stdout).to_string();
    let messages = String::from_utf8_lossy(&output.stderr).to_string();
    std::fs::write(folder.join("run.log"), format!("{log}\n{messages}")).unwrap();
    let errors = ngspice_errors(&format!("{log}\n{messages}"));
    assert!(
        output.status.success() && errors.is_empty(),
        "ngspice failed on {group}/{case} ({}), see {}:\n{}",
        output.status,
        folder.join("run.log").display(),
        errors.join("\n")
    );
    log
}

pub fn run_bench(group: &str, deck: &str, netlist: &Path, case: &str) -> String {
    run_ngspice(group, case, &wrapper(deck, netlist))
}

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

// The layers and the labels (text, layer, type) of a one-cell GDS named name
pub fn gds_layers_and_labels(name: &str, gds: &[u8]) -> (BTreeSet<(i16, i16)>, BTreeSet<(String, i16, i16)>) {
    let library = GdsLibrary::from_bytes(gds.to_vec()).unwrap();
    let cells: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(cells, vec![name]);
    let mut layers = BTreeSet::new();
    let mut labels = BTreeSet::new();
    for element in &library.structs[0].elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                layers.insert((b.layer, b.datatype));
            }
            GdsElement::GdsTextElem(t) => {
                labels.insert((t.string.clone(), t.layer, t.texttype));
            }
            other => panic!("unexpected element {other:?}"),
        }
    }
    (layers, labels)
}
