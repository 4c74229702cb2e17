//! The few SDC commands of a timed design's constraints (`sta/path_design.sdc`), read so that
//! the ngspice replay runs the design under the same constraints OpenSTA reads. Any other
//! command is refused: the replay would not model it.

use anyhow::{bail, Context, Result};

/// A design's constraints, in the library's units (time_unit, capacitive_load_unit).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sdc {
    /// `create_clock -period`.
    pub period: f64,
    /// `set_input_transition`, on every input.
    pub input_transition: f64,
    /// `set_input_delay` of the data inputs.
    pub input_delay: f64,
    /// `set_output_delay` of the outputs.
    pub output_delay: f64,
    /// `set_load` on the output port.
    pub load: f64,
    /// `set_propagated_clock` given.
    pub propagated_clock: bool,
}

/// The SDC's commands as (command, words), comments and blank lines dropped.
fn commands(text: &str) -> Vec<(String, Vec<String>)> {
    text.lines()
        .map(|l| l.split('#').next().unwrap_or("").trim())
        .filter(|l| !l.is_empty())
        .map(|l| {
            let words: Vec<String> = l.split_whitespace().map(str::to_string).collect();
            (words[0].clone(), words[1..].to_vec())
        })
        .collect()
}

/// The first plain number among a command's words (its value), or after `flag`.
fn value(cmd: &str, words: &[String], flag: Option<&str>) -> Result<f64> {
    let w = match flag {
        Some(f) => words.iter().skip_while(|w| *w != f).nth(1),
        None => words.iter().find(|w| w.parse::<f64>().is_ok()),
    };
    w.and_then(|w| w.parse().ok()).with_context(|| format!("SDC `{cmd} {}`: no value", words.join(" ")))
}

impl Sdc {
    pub fn parse(text: &str) -> Result<Sdc> {
        let (mut period, mut tran, mut ind, mut outd, mut load) = (None, None, None, None, None);
        let mut propagated_clock = false;
        for (cmd, words) in commands(text) {
            let slot = match cmd.as_str() {
                "create_clock" => {
                    period = Some(value(&cmd, &words, Some("-period"))?);
                    continue;
                }
                "set_propagated_clock" => {
                    propagated_clock = true;
                    continue;
                }
                "set_input_transition" => &mut tran,
                "set_input_delay" => &mut ind,
                "set_output_delay" => &mut outd,
                "set_load" => &mut load,
                _ => bail!("SDC command `{cmd}` is not modelled by the ngspice replay of the design"),
            };
            if slot.replace(value(&cmd, &words, None)?).is_some() {
                bail!("SDC: `{cmd}` given twice; the replay models one value");
            }
        }
        let need = |v: Option<f64>, what: &str| v.with_context(|| format!("SDC: no {what}"));
        Ok(Sdc {
            period: need(period, "create_clock -period")?,
            input_transition: need(tran, "set_input_transition")?,
            input_delay: need(ind, "set_input_delay")?,
            output_delay: need(outd, "set_output_delay")?,
            load: need(load, "set_load")?,
            propagated_clock,
        })
    }

    pub fn read(path: &std::path::Path) -> Result<Sdc> {
        Sdc::parse(&std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?)
            .with_context(|| format!("in {}", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "# c\ncreate_clock -name clk -period 1000 [get_ports clk]\nset_propagated_clock [all_clocks]\n\
set_input_transition 20 [all_inputs]\nset_input_delay 0 -clock clk [get_ports {d en se}]\n\
set_output_delay 5 -clock clk [get_ports q]\nset_load 2 [get_ports q]\n";

    #[test]
    fn reads_the_commands_it_models() {
        let s = Sdc::parse(TEXT).unwrap();
        assert_eq!(s, Sdc { period: 1000.0, input_transition: 20.0, input_delay: 0.0, output_delay: 5.0, load: 2.0, propagated_clock: true });
    }

    #[test]
    fn refuses_what_it_does_not_model() {
        let err = Sdc::parse(&format!("{TEXT}set_timing_derate -late 1.05\n")).unwrap_err().to_string();
        assert!(err.contains("set_timing_derate"), "{err}");
        assert!(Sdc::parse(&TEXT.replace("set_load 2 [get_ports q]\n", "")).unwrap_err().to_string().contains("set_load"));
        assert!(Sdc::parse(&format!("{TEXT}set_load 3 [get_ports q]\n")).unwrap_err().to_string().contains("twice"));
    }
}
