use anyhow::{Context, Result, bail};
use signal_hook::consts::{SIGINT, SIGTERM};
use signal_hook::iterator::Signals;
use std::collections::BTreeSet;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::io::Read;
use std::process::{Child, Command, ExitStatus, Output, Stdio};
use std::sync::{Mutex, MutexGuard};
use std::time::Duration;

/// Process groups of the running children, and whether a signal is being handled.
struct Groups {
    stopping: bool,
    running: BTreeSet<i32>,
}

static GROUPS: Mutex<Groups> = Mutex::new(Groups { stopping: false, running: BTreeSet::new() });

/// Held while an output file is written, and by the handler from its exit on.
static FILES: Mutex<()> = Mutex::new(());

/// Polls of the running groups after SIGTERM before SIGKILL, and after SIGKILL before the exit.
const POLLS: usize = 40;
const POLL: Duration = Duration::from_millis(50);

fn lock<T>(mutex: &'static Mutex<T>) -> MutexGuard<'static, T> {
    mutex.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Ends every running child group on SIGINT or SIGTERM, then exits with 128 plus the signal.
pub fn install() -> Result<()> {
    let mut signals = Signals::new([SIGINT, SIGTERM]).context("cannot install the handlers of SIGINT and SIGTERM")?;
    std::thread::Builder::new()
        .name("signals".into())
        .spawn(move || {
            if let Some(signal) = signals.forever().next() {
                stop(signal);
            }
        })
        .context("cannot start the signal thread")?;
    Ok(())
}

fn stop(signal: i32) -> ! {
    let ended = {
        let mut groups = lock(&GROUPS);
        groups.stopping = true;
        kill_all(&groups, libc::SIGTERM);
        groups.running.len()
    };

    // SIGKILL FOR WHAT SIGTERM LEFT
    wait_for_groups();
    kill_all(&lock(&GROUPS), libc::SIGKILL);
    wait_for_groups();

    let _files = lock(&FILES);
    let name = if signal == SIGINT { "SIGINT" } else { "SIGTERM" };
    eprintln!("imsettle: stopped by {name}; ended {ended} running child processes (ngspice, Magic or Yosys)");
    std::process::exit(128 + signal)
}

fn wait_for_groups() {
    for _ in 0..POLLS {
        if lock(&GROUPS).running.is_empty() {
            return;
        }
        std::thread::sleep(POLL);
    }
}

fn kill_all(groups: &Groups, signal: i32) {
    for group in &groups.running {
        // SAFETY: kill has no memory effects; the group is ours and not yet reaped.
        unsafe { libc::kill(-group, signal) };
    }
}

/// Runs a command in a process group of its own, which a signal to this process ends.
pub fn run(command: &mut Command) -> Result<ExitStatus> {
    let mut child = spawn(command)?;
    watch(&mut child)
}

/// As `run`, keeping what the command prints on stdout and stderr.
pub fn output(command: &mut Command) -> Result<Output> {
    command.stdout(Stdio::piped()).stderr(Stdio::piped());
    let mut child = spawn(command)?;
    let readers = [child.stdout.take().map(|pipe| Box::new(pipe) as Box<dyn Read + Send>), child.stderr.take().map(|pipe| Box::new(pipe) as Box<dyn Read + Send>)].map(|pipe| {
        std::thread::spawn(move || -> std::io::Result<Vec<u8>> {
            let mut text = Vec::new();
            if let Some(mut pipe) = pipe {
                pipe.read_to_end(&mut text)?;
            }
            Ok(text)
        })
    });
    let status = watch(&mut child)?;
    let [stdout, stderr] = readers.map(|reader| reader.join().map_err(|_| anyhow::anyhow!("a reader of the child's output panicked")));
    Ok(Output { status, stdout: stdout??, stderr: stderr?? })
}

fn spawn(command: &mut Command) -> Result<Child> {
    command.process_group(0);
    let mut groups = lock(&GROUPS);
    if groups.stopping {
        bail!("stopped by a signal");
    }
    let child = command.spawn()?;
    groups.running.insert(child.id() as i32);
    Ok(child)
}

fn watch(child: &mut Child) -> Result<ExitStatus> {
    // Wait for the exit without reaping, so the handler never signals a group id that is free
    // again; the child is reaped under the lock once it has left the registry.
    let pid = child.id() as i32;
    loop {
        // SAFETY: info is plain data that waitid fills in.
        let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
        let done = unsafe { libc::waitid(libc::P_PID, pid as libc::id_t, &mut info, libc::WEXITED | libc::WNOWAIT) };
        if done == 0 || std::io::Error::last_os_error().kind() != std::io::ErrorKind::Interrupted {
            break;
        }
    }
    let mut groups = lock(&GROUPS);
    groups.running.remove(&pid);
    Ok(child.wait()?)
}

/// Exit of the main thread, unless a signal is being handled, whose handler exits. The lock is held
/// to the end, so a signal either comes first or finds the process gone.
pub fn exit(code: i32) -> ! {
    let groups = lock(&GROUPS);
    if groups.stopping {
        drop(groups);
        loop {
            std::thread::park();
        }
    }
    std::process::exit(code)
}

/// As `exit` with status 1, printing the error unless a signal caused it.
pub fn fail(error: &anyhow::Error) -> ! {
    let groups = lock(&GROUPS);
    if !groups.stopping {
        eprintln!("imsettle: error: {error:#}");
    }
    drop(groups);
    exit(1)
}

/// Write beside the target and rename, so a failed or interrupted write leaves the previous file whole.
pub fn write_whole(path: &Path, contents: &[u8]) -> Result<()> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot create the folder", folder.display()))?;
    }
    let mut partial = PathBuf::from(path);
    partial.as_mut_os_string().push(".partial");
    let _files = lock(&FILES);
    let written = std::fs::write(&partial, contents)
        .with_context(|| format!("{}: cannot write", partial.display()))
        .and_then(|_| std::fs::rename(&partial, path).with_context(|| format!("{}: cannot replace", path.display())));
    if written.is_err() {
        let _ = std::fs::remove_file(&partial);
    }
    written
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_child_runs_in_its_own_group_and_leaves_the_registry() {
        let file = std::env::temp_dir().join(format!("imsettle-group-{}", std::process::id()));
        let script = format!("echo $$ > {} && test \"$(cut -d' ' -f5 /proc/$$/stat)\" = $$ && exit 3", file.display());
        let status = run(Command::new("sh").args(["-c", &script])).unwrap();
        assert_eq!(status.code(), Some(3));
        let child: i32 = std::fs::read_to_string(&file).unwrap().trim().parse().unwrap();
        assert!(!lock(&GROUPS).running.contains(&child));
        std::fs::remove_file(&file).unwrap();
        assert!(!run(&mut Command::new("false")).unwrap().success());
        assert!(run(&mut Command::new("/nonexistent/imsettle-tool")).is_err());
    }

    #[test]
    fn output_keeps_both_streams_of_a_grouped_child() {
        // more than a pipe holds, so the streams are read while the child runs
        let script = "test \"$(cut -d' ' -f5 /proc/$$/stat)\" = $$ || exit 9; head -c 200000 /dev/zero | tr '\\0' o; echo; echo said >&2; exit 4";
        let output = output(Command::new("sh").args(["-c", script])).unwrap();
        assert_eq!(output.status.code(), Some(4));
        assert_eq!(output.stdout.len(), 200_001);
        assert_eq!(output.stderr, b"said\n");
        assert!(super::output(&mut Command::new("/nonexistent/imsettle-tool")).is_err());
    }

    #[test]
    fn a_whole_write_leaves_no_sibling() {
        let folder = std::env::temp_dir().join(format!("imsettle-interrupt-{}", std::process::id()));
        let file = folder.join("deeper").join("out.json");
        write_whole(&file, b"{}").unwrap();
        write_whole(&file, b"{\"a\": 1}").unwrap();
        assert_eq!(std::fs::read_to_string(&file).unwrap(), "{\"a\": 1}");
        assert_eq!(std::fs::read_dir(file.parent().unwrap()).unwrap().count(), 1);
        assert!(write_whole(&folder.join("deeper"), b"x").is_err());
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
