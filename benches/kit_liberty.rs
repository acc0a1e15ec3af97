use imsettle::kit::Kit;
use imsettle::kit::liberty::KitLibrary;
use std::time::Instant;

fn main() -> anyhow::Result<()> {
    let path = Kit::from_env()?.liberty("tt_025C_1v80");
    let bytes = std::fs::metadata(&path)?.len();

    let start = Instant::now();
    let library = KitLibrary::read(&path)?;
    let elapsed = start.elapsed();

    let name = path.file_name().unwrap_or_default().to_string_lossy();
    println!("kit_liberty: read {name} ({bytes} bytes, {} cells) in {:.3} s", library.cells().count(), elapsed.as_secs_f64());
    Ok(())
}
