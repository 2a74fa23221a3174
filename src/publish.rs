// ----------------------------------------------------------------------------
// publish.rs       outputs that appear whole or not at all
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

fn failed(path: &Path, e: std::io::Error) -> String {
    format!("{}: {e}", path.display())
}

// ----------------------------------------------------------------------------
// Files in a shared folder
// ----------------------------------------------------------------------------

// Every file is written beside its old copy first and renamed only when all
// are written, so the folder never mixes an old output with a new one.
pub fn files(out: &Path, files: &[(String, &str)]) -> Result<(), String> {
    fs::create_dir_all(out).map_err(|e| failed(out, e))?;
    let staged: Vec<(PathBuf, PathBuf)> = files.iter().map(|(name, _)| (out.join(format!(".{name}.new")), out.join(name))).collect();
    for ((new, _), (_, text)) in staged.iter().zip(files) {
        if let Err(e) = fs::write(new, text) {
            for (new, _) in &staged {
                let _ = fs::remove_file(new);
            }
            return Err(failed(new, e));
        }
    }
    for (new, path) in &staged {
        fs::rename(new, path).map_err(|e| failed(path, e))?;
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Whole folders
// ----------------------------------------------------------------------------

pub fn staging(out: &Path) -> Result<PathBuf, String> {
    let name = out.file_name().and_then(|n| n.to_str()).filter(|n| *n != "." && *n != "..");
    let name = name.ok_or_else(|| format!("{}: give the output folder a name of its own", out.display()))?;
    Ok(out.with_file_name(format!("{name}.partial")))
}

// An existing output folder is replaced only when it holds nothing but files
// ending in one of the kinds, so a folder given by mistake is never emptied.
fn replaceable(out: &Path, kinds: &[&str]) -> Result<(), String> {
    if !out.exists() {
        return Ok(());
    }
    let entries = fs::read_dir(out).map_err(|e| failed(out, e))?;
    for entry in entries {
        let entry = entry.map_err(|e| failed(out, e))?;
        let name = entry.file_name().to_string_lossy().to_string();
        let file = entry.file_type().map_err(|e| failed(out, e))?.is_file();
        if !file || !kinds.iter().any(|k| name.ends_with(k)) {
            return Err(format!(
                "{}: holds '{name}', which this command does not write; give a new folder or one it wrote",
                out.display()
            ));
        }
    }
    Ok(())
}

// The folder is built under a .partial name and renamed into place only when
// build succeeds. A failed or interrupted build leaves the old folder as it was
// and the partial one beside it.
pub fn folder<T>(out: &Path, kinds: &[&str], build: impl FnOnce(&Path) -> Result<T, String>) -> Result<T, String> {
    replaceable(out, kinds)?;
    let partial = staging(out)?;
    if partial.exists() {
        fs::remove_dir_all(&partial).map_err(|e| failed(&partial, e))?;
    }
    fs::create_dir_all(&partial).map_err(|e| failed(&partial, e))?;
    let value = build(&partial)?;
    if out.exists() {
        fs::remove_dir_all(out).map_err(|e| failed(out, e))?;
    }
    fs::rename(&partial, out).map_err(|e| failed(out, e))?;
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("kudzu_publish_{name}_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn failed_build_keeps_the_old_folder() {
        let root = scratch("failed");
        let out = root.join("charts");
        fs::create_dir_all(&out).unwrap();
        fs::write(out.join("old.svg"), "old").unwrap();
        let result: Result<(), String> = folder(&out, &[".svg"], |p| {
            fs::write(p.join("new.svg"), "new").unwrap();
            Err("second chart failed".into())
        });
        assert!(result.is_err());
        assert_eq!(fs::read_to_string(out.join("old.svg")).unwrap(), "old");
        assert!(!out.join("new.svg").exists());
        folder(&out, &[".svg"], |p| fs::write(p.join("new.svg"), "new").map_err(|e| e.to_string())).unwrap();
        assert!(!out.join("old.svg").exists() && out.join("new.svg").exists());
        assert!(!root.join("charts.partial").exists());
    }

    #[test]
    fn a_folder_with_other_files_is_refused() {
        let root = scratch("foreign");
        fs::write(root.join("notes.txt"), "keep").unwrap();
        let err = folder(&root, &[".tbl"], |_| Ok(())).unwrap_err();
        assert!(err.contains("notes.txt"), "{err}");
        assert_eq!(fs::read_to_string(root.join("notes.txt")).unwrap(), "keep");
        assert!(staging(Path::new(".")).is_err());
        assert!(staging(Path::new("build/..")).is_err());
    }

    #[test]
    fn files_replace_all_or_none() {
        let root = scratch("files");
        fs::write(root.join("a.txt"), "old a").unwrap();
        files(&root, &[("a.txt".into(), "new a"), ("b.txt".into(), "new b")]).unwrap();
        assert_eq!(fs::read_to_string(root.join("a.txt")).unwrap(), "new a");
        assert_eq!(fs::read_to_string(root.join("b.txt")).unwrap(), "new b");
        let names: Vec<String> = fs::read_dir(&root).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
        assert_eq!(names.len(), 2, "{names:?}");
    }
}
