//! Element statements: `M` devices, `X` instances, `C` capacitors and `R` resistors.

use super::lexer::{Expected, Statement, Token};
use super::number::parse_number;
use super::{Capacitor, Device, Instance, Resistor};

/// Token `index`, which must be a plain name (not `key=value`).
fn name(st: &Statement, index: usize, what: &str) -> Result<String, Expected> {
    match st.tokens.get(index) {
        Some(Token { key: None, text, .. }) => Ok(text.to_string()),
        Some(t) => Err(Expected::new(t.line, what, t.shown())),
        None => Err(Expected::new(st.line, format!("{what} in the statement"), st.first_line)),
    }
}

fn nothing_after(st: &Statement, count: usize) -> Result<(), Expected> {
    match st.tokens.get(count) {
        Some(t) => Err(Expected::new(t.line, "the end of the statement", t.shown())),
        None => Ok(()),
    }
}

fn set(slot: &mut Option<f64>, value: f64, t: &Token) -> Result<(), Expected> {
    if slot.is_some() {
        return Err(Expected::new(t.line, "each parameter only once", t.shown()));
    }
    *slot = Some(value);
    Ok(())
}

/// `M<name> drain gate source bulk model l=.. nfin=.. [w=..]`, keys case-insensitive.
pub(crate) fn device(st: &Statement) -> Result<Device, Expected> {
    let (mut l, mut w, mut nfin) = (None, None, None);
    for t in st.tokens.iter().skip(6) {
        let Some(key) = t.key else {
            return Err(Expected::new(t.line, "l=, w= or nfin=", t.shown()));
        };
        let value = parse_number(t.text)
            .filter(|v| *v > 0.0)
            .ok_or_else(|| Expected::new(t.line, format!("a positive number for {key}"), t.shown()))?;
        match key.to_ascii_lowercase().as_str() {
            "l" => set(&mut l, value, t)?,
            "w" => set(&mut w, value, t)?,
            "nfin" if value.fract() == 0.0 && value <= f64::from(u32::MAX) => set(&mut nfin, value, t)?,
            "nfin" => return Err(Expected::new(t.line, "a whole number of fins", t.shown())),
            _ => return Err(Expected::new(t.line, "l=, w= or nfin=", t.shown())),
        }
    }
    let missing = |what: &str| Expected::new(st.line, format!("{what} on the device"), st.first_line);
    Ok(Device {
        name: name(st, 0, "a device name")?,
        drain: name(st, 1, "a drain node")?,
        gate: name(st, 2, "a gate node")?,
        source: name(st, 3, "a source node")?,
        bulk: name(st, 4, "a bulk node")?,
        model: name(st, 5, "a model name")?,
        l: l.ok_or_else(|| missing("l="))?,
        // Whole and within u32 range, checked above.
        nfin: nfin.ok_or_else(|| missing("nfin="))? as u32,
        w,
    })
}

/// `X<name> nodes... subckt`.
pub(crate) fn instance(st: &Statement) -> Result<Instance, Expected> {
    let last = st.tokens.len().saturating_sub(1).max(1);
    Ok(Instance {
        name: name(st, 0, "an instance name")?,
        nodes: (1..last).map(|i| name(st, i, "a node name")).collect::<Result<_, _>>()?,
        subckt: name(st, last, "a subckt name")?,
    })
}

/// `<name> a b value` of a capacitor or resistor.
fn two_terminal(st: &Statement, unit: &str) -> Result<(String, String, String, f64), Expected> {
    let value = match st.tokens.get(3) {
        Some(t) => t
            .key
            .map_or_else(|| parse_number(t.text), |_| None)
            .ok_or_else(|| Expected::new(t.line, format!("a value in {unit}"), t.shown()))?,
        None => return Err(Expected::new(st.line, format!("a value in {unit} in the statement"), st.first_line)),
    };
    nothing_after(st, 4)?;
    Ok((name(st, 0, "an element name")?, name(st, 1, "a node name")?, name(st, 2, "a node name")?, value))
}

pub(crate) fn capacitor(st: &Statement) -> Result<Capacitor, Expected> {
    let (name, a, b, farads) = two_terminal(st, "farads")?;
    Ok(Capacitor { name, a, b, farads })
}

pub(crate) fn resistor(st: &Statement) -> Result<Resistor, Expected> {
    let (name, a, b, ohms) = two_terminal(st, "ohms")?;
    Ok(Resistor { name, a, b, ohms })
}

#[cfg(test)]
mod tests {
    use super::super::lexer::statements;
    use super::*;

    fn one<T>(text: &str, f: fn(&Statement) -> Result<T, Expected>) -> Result<T, Expected> {
        let st = statements(text).unwrap();
        f(&st[0])
    }

    #[test]
    fn cdl_device() {
        let d = one("MM4 MH clkn pd1 VSS nmos_rvt w=81.0n l=20n nfin=3", device).unwrap();
        assert_eq!((d.name.as_str(), d.drain.as_str(), d.gate.as_str()), ("MM4", "MH", "clkn"));
        assert_eq!((d.source.as_str(), d.bulk.as_str(), d.model.as_str()), ("pd1", "VSS", "nmos_rvt"));
        assert!((d.l - 20e-9).abs() < 1e-21 && d.nfin == 3);
        assert!((d.w.unwrap() - 81e-9).abs() < 1e-21);
    }

    #[test]
    fn extracted_device_without_w() {
        let d = one("M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 NFIN=2 $X=0.071\n+ $Y=0.027", device).unwrap();
        assert_eq!((d.nfin, d.w), (2, None));
        assert!((d.l - 2e-8).abs() < 1e-20);
    }

    #[test]
    fn device_errors() {
        let e = one("M1 a b c d m l=20n", device).unwrap_err();
        assert_eq!(e.expected, "nfin= on the device");
        let e = one("M1 a b c d m l=20n\n+ nfin=2.5", device).unwrap_err();
        assert_eq!((e.line, e.found.as_str()), (2, "nfin=2.5"));
        assert!(one("M1 a b c d m l=20n nfin=2 m=2", device).is_err());
        assert!(one("M1 a b c d m l=20n nfin=2 l=20n", device).is_err());
        assert!(one("M1 a b c d m l=-20n nfin=2", device).is_err());
        assert!(one("M1 a b c d m l=20n nfin=0", device).is_err());
        assert!(one("M1 a b c d m l=20n nfin=1e12", device).is_err());
        assert!(one("M1 a b c d m l=20n nfin=2 extra", device).is_err());
        let e = one("M1 a b c", device).unwrap_err();
        assert_eq!(e.expected, "a bulk node in the statement");
    }

    #[test]
    fn instances() {
        let x = one("x_PM_A%B vss N_1\n+ N_2 PM_A%B", instance).unwrap();
        assert_eq!((x.name.as_str(), x.subckt.as_str()), ("x_PM_A%B", "PM_A%B"));
        assert_eq!(x.nodes, ["vss", "N_1", "N_2"]);
        assert!(one("X1", instance).is_err());
        assert!(one("X1 a k=1 SUB", instance).is_err());
    }

    #[test]
    fn capacitors_and_resistors() {
        let c = one("cc_1 N_15_1 N_6_15 0.00756212f $X=0.486 $Y=0.0405", capacitor).unwrap();
        assert_eq!((c.a.as_str(), c.b.as_str()), ("N_15_1", "N_6_15"));
        assert!((c.farads - 7.56212e-18).abs() < 1e-27);
        let r = one("r5 1 5 1e-05 $l=2.9e-08", resistor).unwrap();
        assert!((r.ohms - 1e-5).abs() < 1e-15);
        assert!(one("c1 a b", capacitor).is_err());
        assert!(one("c1 a b 1f 2f", capacitor).is_err());
        assert!(one("c1 a b x", capacitor).is_err());
    }
}
