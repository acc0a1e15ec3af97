use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

const LIBRARY: &str = "build/lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2.lib";

/// Cache files that close the clock-to-Q grid round (49 points); the centre round comes after it.
const INTERRUPT_AT: usize = 49;

/// A project root of its own: the clock arc, capacitance and leakage of dfxtp_2 without its
/// constraints, which keeps the cost of the test fixed, and links to the rest.
fn scratch_root(name: &str) -> PathBuf {
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("interrupt-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("cells")).unwrap();
    std::fs::copy(source.join("tests/cases/cells/dfxtp_2_clock.toml"), root.join("cells/dfxtp_2.toml")).unwrap();
    for folder in ["templates", "netlists", "signoff"] {
        std::os::unix::fs::symlink(source.join(folder), root.join(folder)).unwrap();
    }
    root.canonicalize().unwrap()
}

fn imsettle(root: &Path, stage: &str) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_imsettle"));
    command.args([stage, "--corner", "tt_025C_1v80", "--cells", "dfxtp_2", "--workers", "2"]).current_dir(root).stdin(Stdio::null());
    command
}

fn finished(root: &Path, stage: &str) -> String {
    let Output { status, stdout, stderr } = imsettle(root, stage).output().unwrap();
    let text = String::from_utf8_lossy(&stdout).to_string();
    assert!(status.success(), "imsettle {stage} in {}: {status}\n{text}{}", root.display(), String::from_utf8_lossy(&stderr));
    text
}

/// Files under a folder, without following links.
fn files(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return found };
    for entry in entries {
        let entry = entry.unwrap();
        let kind = entry.file_type().unwrap();
        if kind.is_dir() {
            found.extend(files(&entry.path()));
        } else {
            found.push(entry.path());
        }
    }
    found
}

/// ngspice processes whose working folder lies under `folder`.
fn ngspice_under(folder: &Path) -> Vec<(String, PathBuf)> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let process = entry.path();
        let Ok(name) = std::fs::read_to_string(process.join("comm")) else { continue };
        if name.trim() != "ngspice" {
            continue;
        }
        if let Ok(cwd) = std::fs::read_link(process.join("cwd"))
            && cwd.starts_with(folder)
        {
            found.push((entry.file_name().to_string_lossy().to_string(), cwd));
        }
    }
    found
}

fn children_cpu_seconds() -> f64 {
    // SAFETY: usage is plain data that getrusage fills in.
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    assert_eq!(unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage) }, 0);
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

fn transients(stdout: &str) -> String {
    stdout.lines().filter(|line| line.starts_with("measure:")).collect()
}

#[test]
fn an_interrupted_run_leaves_nothing_behind_and_resumes_to_the_same_library() {
    let cpu = children_cpu_seconds();

    // UNINTERRUPTED
    let whole = scratch_root("whole");
    let whole_measure = finished(&whole, "measure");
    finished(&whole, "model");
    let expected = std::fs::read(whole.join(LIBRARY)).unwrap();

    // INTERRUPTED ONCE THE GRID IS CACHED AND A LATER DECK RUNS
    let root = scratch_root("resumed");
    let build = root.join("build");
    let cache = build.join("cache");
    let stderr = root.join("interrupted.err");
    let mut child = imsettle(&root, "measure").stdout(Stdio::null()).stderr(std::fs::File::create(&stderr).unwrap()).spawn().unwrap();
    loop {
        if let Some(status) = child.try_wait().unwrap() {
            panic!("the run ended ({status}) before {INTERRUPT_AT} points were cached with a deck running");
        }
        let cached = files(&cache).iter().filter(|path| path.extension().is_some_and(|e| e == "json")).count();
        if cached >= INTERRUPT_AT && !ngspice_under(&build).is_empty() {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(20));
    }
    // SAFETY: kill has no memory effects; the child is not yet reaped.
    assert_eq!(unsafe { libc::kill(child.id() as libc::pid_t, libc::SIGINT) }, 0);
    let status = child.wait().unwrap();
    let message = std::fs::read_to_string(&stderr).unwrap();
    assert_eq!(status.code(), Some(130), "{message}");
    assert!(message.contains("stopped by SIGINT"), "{message}");

    // NOTHING LEFT
    assert_eq!(ngspice_under(&build), vec![]);
    let left = files(&build);
    let partial: Vec<&PathBuf> = left.iter().filter(|path| path.extension().is_some_and(|e| e == "part" || e == "partial")).collect();
    assert!(partial.is_empty(), "{partial:?}");
    let cached: Vec<&PathBuf> = left.iter().filter(|path| path.starts_with(&cache)).collect();
    for path in &cached {
        let outcome: BTreeMap<String, f64> = serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        assert!(!outcome.is_empty(), "{}", path.display());
    }
    assert!(!build.join("results").exists(), "an interrupted measure wrote results");

    // RESUMED
    let resumed_measure = finished(&root, "measure");
    finished(&root, "model");
    assert!(std::fs::read(root.join(LIBRARY)).unwrap() == expected, "{} differs from {}", root.join(LIBRARY).display(), whole.join(LIBRARY).display());

    println!("uninterrupted {}; interrupted at {} cached points ({}); resumed {}", transients(&whole_measure), cached.len(), message.trim(), transients(&resumed_measure));
    println!("CPU seconds of every run: {:.1}", children_cpu_seconds() - cpu);
    std::fs::remove_dir_all(&whole).unwrap();
    std::fs::remove_dir_all(&root).unwrap();
}
