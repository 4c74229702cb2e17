//! Where the ASAP7 kit lives, and the names of its flavours and corners.
//!
//! Everything is found through `$PDK_ROOT` (kit under `$PDK_ROOT/asap7`) and `$FLOW_HOME`
//! (kit Liberty under `$FLOW_HOME/platforms/asap7/lib/NLDM`). A missing variable or path is an
//! error that names both.

use std::fmt;
use std::path::{Path, PathBuf};
use std::str::FromStr;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Threshold-voltage flavour of a cell library.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Flavour {
    R,
    L,
    SL,
}

impl Flavour {
    pub const ALL: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

    /// Suffix of the BSIM-CMG model names (`nmos_rvt`, ...).
    pub fn model_suffix(self) -> &'static str {
        match self {
            Flavour::R => "rvt",
            Flavour::L => "lvt",
            Flavour::SL => "slvt",
        }
    }

    /// Tag used in the kit's Liberty file names (`..._SEQ_RVT_TT_...`).
    pub fn lib_tag(self) -> &'static str {
        match self {
            Flavour::R => "RVT",
            Flavour::L => "LVT",
            Flavour::SL => "SLVT",
        }
    }

    /// Suffix of the cell names (`DFFHQNx1_ASAP7_75t_R`).
    pub fn cell_suffix(self) -> &'static str {
        match self {
            Flavour::R => "_ASAP7_75t_R",
            Flavour::L => "_ASAP7_75t_L",
            Flavour::SL => "_ASAP7_75t_SL",
        }
    }
}

impl fmt::Display for Flavour {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        })
    }
}

impl FromStr for Flavour {
    type Err = anyhow::Error;
    fn from_str(s: &str) -> Result<Self> {
        match s.to_ascii_uppercase().as_str() {
            "R" | "RVT" => Ok(Flavour::R),
            "L" | "LVT" => Ok(Flavour::L),
            "SL" | "SLVT" => Ok(Flavour::SL),
            _ => bail!("unknown flavour '{s}': expected R, L or SL"),
        }
    }
}

/// Process corner of the kit's model cards.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Corner {
    SS,
    TT,
    FF,
}

impl Corner {
    pub const ALL: [Corner; 3] = [Corner::SS, Corner::TT, Corner::FF];

    pub fn name(self) -> &'static str {
        match self {
            Corner::SS => "SS",
            Corner::TT => "TT",
            Corner::FF => "FF",
        }
    }
}

impl fmt::Display for Corner {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

impl FromStr for Corner {
    type Err = anyhow::Error;
    fn from_str(s: &str) -> Result<Self> {
        match s.to_ascii_uppercase().as_str() {
            "SS" => Ok(Corner::SS),
            "TT" => Ok(Corner::TT),
            "FF" => Ok(Corner::FF),
            _ => bail!("unknown corner '{s}': expected SS, TT or FF"),
        }
    }
}

/// A process corner at a junction temperature: one Liberty library per flavour.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Pvt {
    pub corner: Corner,
    /// °C.
    pub temp: f64,
}

impl Pvt {
    /// `SS_150C`, `FF_M40C`: folder and library name part.
    pub fn name(&self) -> String {
        let t = if self.temp < 0.0 { format!("M{}", -self.temp) } else { format!("{}", self.temp) };
        format!("{}_{t}C", self.corner)
    }

    /// Whether the kit ships a Liberty at exactly this corner.
    pub fn is_shipped(&self) -> bool {
        crate::spec::SHIPPED.contains(self)
    }
}

impl FromStr for Pvt {
    type Err = anyhow::Error;
    /// `SS_150C`, `FF_M40C`, `ss_-40c` (corner and temperature).
    fn from_str(s: &str) -> Result<Self> {
        let up = s.to_ascii_uppercase();
        let (c, t) = up.split_once('_').with_context(|| format!("corner '{s}': expected e.g. SS_150C or FF_M40C"))?;
        let t = t.strip_suffix('C').unwrap_or(t);
        let temp: f64 = match t.strip_prefix('M') {
            Some(m) => -m.parse::<f64>()?,
            None => t.parse().with_context(|| format!("corner '{s}': '{t}' is not a temperature"))?,
        };
        Ok(Pvt { corner: c.parse()?, temp })
    }
}

/// Device polarity.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum MosType {
    N,
    P,
}

impl MosType {
    pub const ALL: [MosType; 2] = [MosType::N, MosType::P];

    /// BSIM-CMG model name for a flavour, e.g. `nmos_rvt`.
    pub fn model_name(self, flavour: Flavour) -> String {
        let p = match self {
            MosType::N => "nmos",
            MosType::P => "pmos",
        };
        format!("{p}_{}", flavour.model_suffix())
    }
}

impl fmt::Display for MosType {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            MosType::N => "n",
            MosType::P => "p",
        })
    }
}

impl FromStr for MosType {
    type Err = anyhow::Error;
    fn from_str(s: &str) -> Result<Self> {
        match s.to_ascii_lowercase().as_str() {
            "n" | "nmos" => Ok(MosType::N),
            "p" | "pmos" => Ok(MosType::P),
            _ => bail!("unknown device type '{s}': expected n or p"),
        }
    }
}

/// Paths into the installed kit.
#[derive(Clone, Debug)]
pub struct Kit {
    /// `$PDK_ROOT/asap7`
    pub asap7: PathBuf,
    /// `$FLOW_HOME/platforms/asap7/lib/NLDM`
    pub nldm: PathBuf,
}

fn env_dir(var: &str, sub: &str) -> Result<PathBuf> {
    let root = std::env::var_os(var).with_context(|| {
        format!("environment variable ${var} is not set; it must point at the installation that holds {sub}")
    })?;
    let dir = Path::new(&root).join(sub);
    if !dir.is_dir() {
        bail!("${var}/{sub} = {} does not exist or is not a folder", dir.display());
    }
    Ok(dir)
}

fn existing(path: PathBuf, what: &str) -> Result<PathBuf> {
    if path.is_file() {
        Ok(path)
    } else {
        bail!("{what} not found: {}", path.display())
    }
}

impl Kit {
    /// Finds the kit through `$PDK_ROOT` and `$FLOW_HOME`.
    pub fn from_env() -> Result<Kit> {
        Ok(Kit {
            asap7: env_dir("PDK_ROOT", "asap7")?,
            nldm: env_dir("FLOW_HOME", "platforms/asap7/lib/NLDM")?,
        })
    }

    pub fn osdi(&self) -> Result<PathBuf> {
        existing(self.asap7.join("models/osdi/bsimcmg.osdi"), "BSIM-CMG OSDI model ($PDK_ROOT/asap7/models/osdi)")
    }

    /// ngspice model card of a corner, `models/ngspice/7nm_<corner>.pm`.
    pub fn model_card(&self, corner: Corner) -> Result<PathBuf> {
        existing(
            self.asap7.join(format!("models/ngspice/7nm_{}.pm", corner.name())),
            "ngspice model card ($PDK_ROOT/asap7/models/ngspice)",
        )
    }

    /// Schematic netlist `netlist/asap7sc7p5t_28_<flavour>.cdl`.
    pub fn cdl(&self, flavour: Flavour) -> Result<PathBuf> {
        existing(self.asap7.join(format!("netlist/asap7sc7p5t_28_{flavour}.cdl")), "kit CDL netlist")
    }

    /// Extracted netlist `netlist/asap7sc7p5t_28_<flavour>.sp`.
    pub fn extracted(&self, flavour: Flavour) -> Result<PathBuf> {
        existing(self.asap7.join(format!("netlist/asap7sc7p5t_28_{flavour}.sp")), "kit extracted netlist")
    }

    /// The kit's sequential Liberty for a flavour and corner
    /// (`asap7sc7p5t_SEQ_<RVT|LVT|SLVT>_<corner>_nldm_<date>.lib`).
    pub fn seq_liberty(&self, flavour: Flavour, corner: Corner) -> Result<PathBuf> {
        self.liberty("SEQ", flavour, corner)
    }

    /// The kit's Liberty of one cell group (`SEQ`, `INVBUF`, ...) for a flavour and corner
    /// (`asap7sc7p5t_<group>_<RVT|LVT|SLVT>_<corner>_nldm_<date>.lib`, or `.lib.gz`); the newest
    /// date where several are installed.
    pub fn liberty(&self, group: &str, flavour: Flavour, corner: Corner) -> Result<PathBuf> {
        let prefix = format!("asap7sc7p5t_{group}_{}_{}_nldm_", flavour.lib_tag(), corner.name());
        let mut found: Vec<PathBuf> = std::fs::read_dir(&self.nldm)
            .with_context(|| format!("reading {}", self.nldm.display()))?
            .filter_map(|e| e.ok().map(|e| e.path()))
            .filter(|p| {
                p.file_name()
                    .and_then(|n| n.to_str())
                    .is_some_and(|n| n.starts_with(&prefix) && (n.ends_with(".lib") || n.ends_with(".lib.gz")))
            })
            .collect();
        found.sort();
        match found.pop() {
            Some(p) => Ok(p),
            None => bail!("no kit Liberty {prefix}*.lib[.gz] in {}", self.nldm.display()),
        }
    }
}

/// Supply voltage of a corner, read from the kit Liberty's `voltage_map` of its power rail (the
/// kit's SS, TT and FF libraries are characterised at 0.63, 0.7 and 0.77 V).
/// Read once per file and process (every cell x corner job asks; parsing the 38 000-line file
/// was a quarter of a warm run).
pub fn corner_vdd(kit: &Kit, corner: Corner) -> Result<f64> {
    static READ: std::sync::Mutex<Vec<(PathBuf, f64)>> = std::sync::Mutex::new(Vec::new());
    let path = kit.seq_liberty(Flavour::R, corner)?;
    if let Some((_, v)) = READ.lock().ok().and_then(|r| r.iter().find(|(p, _)| *p == path).cloned()) {
        return Ok(v);
    }
    let lib = crate::liberty::read_liberty(&path)?;
    let vdd = lib
        .header
        .voltage_map
        .iter()
        .find(|v| v.name == "VDD")
        .map(|v| v.voltage)
        .with_context(|| format!("{} has no voltage_map for VDD", path.display()))?;
    let specified = crate::spec::supply(corner);
    if (vdd - specified).abs() > crate::spec::SUPPLY_MATCH {
        bail!("{} gives VDD = {vdd} V for the {corner} corner; the product is specified at {specified} V (src/spec.rs)", path.display());
    }
    if let Ok(mut r) = READ.lock() {
        r.push((path, vdd));
    }
    Ok(vdd)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_follow_the_kit() {
        assert_eq!(MosType::P.model_name(Flavour::SL), "pmos_slvt");
        assert_eq!(Flavour::L.cell_suffix(), "_ASAP7_75t_L");
        assert_eq!("slvt".parse::<Flavour>().unwrap(), Flavour::SL);
        assert!("XX".parse::<Corner>().is_err());
        assert_eq!(crate::spec::SIGNOFF[3].name(), "FF_M40C");
        assert_eq!("ss_150c".parse::<Pvt>().unwrap(), Pvt { corner: Corner::SS, temp: 150.0 });
        assert_eq!("FF_M40C".parse::<Pvt>().unwrap().temp, -40.0);
        assert!(crate::spec::SHIPPED.iter().all(Pvt::is_shipped) && !crate::spec::SIGNOFF[0].is_shipped());
    }

    #[test]
    fn missing_variable_is_named() {
        let err = env_dir("JLEAK_SURELY_UNSET_VAR", "asap7").unwrap_err().to_string();
        assert!(err.contains("$JLEAK_SURELY_UNSET_VAR"), "{err}");
    }

    #[test]
    fn kit_files_are_found_when_installed() {
        let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        for f in Flavour::ALL {
            assert!(kit.cdl(f).is_ok());
            for c in Corner::ALL {
                assert!(kit.seq_liberty(f, c).unwrap().to_str().unwrap().contains(f.lib_tag()));
                assert!(kit.liberty("INVBUF", f, c).unwrap().to_str().unwrap().ends_with(".lib.gz"));
            }
        }
        assert!(kit.osdi().is_ok());
        let v: Vec<f64> = Corner::ALL.iter().map(|&c| corner_vdd(&kit, c).unwrap()).collect();
        assert!(v[0] < v[1] && v[1] < v[2], "SS < TT < FF supply: {v:?}");
    }
}
