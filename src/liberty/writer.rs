//! Builds the project's Liberty groups. From the kit's Liberty only syntax, names, pins,
//! functions and storage groups are taken (header attributes, pg_pin, pin direction/function
//! and clock-gating flags, ff/latch/statetable); every number (leakage, capacitance) is the
//! project's own, passed in.

use anyhow::{bail, Context, Result};

use super::tree::{AttributeValue, Group, Value};

/// Cell attributes kept from the kit: the clock-gating kind names a function.
const CELL_ATTRIBUTES: &[&str] = &["clock_gating_integrated_cell"];
/// Pin attributes kept from the kit: direction, functions and flags, no numbers.
const PIN_ATTRIBUTES: &[&str] = &[
    "direction",
    "function",
    "state_function",
    "internal_node",
    "clock",
    "clock_gate_clock_pin",
    "clock_gate_enable_pin",
    "clock_gate_test_pin",
    "clock_gate_out_pin",
    "related_power_pin",
    "related_ground_pin",
];
/// Storage groups kept whole from the kit (functions only).
const STORAGE_GROUPS: &[&str] = &["ff", "latch", "statetable"];
/// Header attributes replaced by the writer (or dropped: the kit's provenance).
const HEADER_REPLACED: &[&str] =
    &["comment", "date", "revision", "nom_temperature", "nom_voltage", "default_operating_conditions", "voltage_map"];

/// A number with `digits` significant digits, without an exponent where that stays short.
pub fn sig(v: f64, digits: usize) -> String {
    if v == 0.0 || !v.is_finite() {
        return format!("{v}");
    }
    let magnitude = v.abs().log10().floor() as i32;
    if (-4..15).contains(&magnitude) {
        let decimals = (digits as i32 - 1 - magnitude).max(0) as usize;
        let s = format!("{v:.decimals$}");
        if s.contains('.') {
            s.trim_end_matches('0').trim_end_matches('.').to_string()
        } else {
            s
        }
    } else {
        format!("{v:.*e}", digits - 1)
    }
}

/// `PVT_0P63V_150C`, `PVT_0P77V_M40C`: the kit's operating-condition naming, by code.
pub fn operating_conditions_name(vdd: f64, temp: f64) -> String {
    let v = sig(vdd, 4).replace('.', "P");
    let t = if temp < 0.0 { format!("M{}", sig(-temp, 4)) } else { sig(temp, 4) };
    format!("PVT_{v}V_{t}C")
}

/// The library group: the kit header's attributes (units, thresholds, voltage_map syntax) with
/// the corner's voltage and temperature and one operating_conditions group.
pub fn library_group(kit_library: &Group, name: &str, vdd: f64, temp: f64, comment: &str) -> Result<Group> {
    let mut lib = Group::new("library", &[name]);
    lib.set_quoted("comment", comment);
    for a in &kit_library.attributes {
        if !HEADER_REPLACED.contains(&a.name.as_str()) {
            lib.attributes.push(a.clone());
        }
    }
    let maps: Vec<&[Value]> = kit_library.complex("voltage_map").map(|(v, _)| v).collect();
    if maps.is_empty() {
        bail!("kit library {} has no voltage_map", kit_library.names.join(","));
    }
    for map in maps {
        let [rail, volts] = map else { bail!("kit voltage_map with {} values", map.len()) };
        let v = if volts.number().context("voltage_map value")? > 0.0 { vdd } else { 0.0 };
        lib.set_complex("voltage_map", vec![rail.clone(), Value { text: sig(v, 6), quoted: false }]);
    }
    lib.set("nom_temperature", sig(temp, 6)).set("nom_voltage", sig(vdd, 6));
    let oc = operating_conditions_name(vdd, temp);
    let mut g = Group::new("operating_conditions", &[&oc]);
    let process = kit_library
        .groups_of("operating_conditions")
        .find_map(|g| g.simple("process").map(|(v, _)| v.text.clone()))
        .unwrap_or_else(|| "1".into());
    g.set("process", process).set("temperature", sig(temp, 6)).set("voltage", sig(vdd, 6));
    lib.groups.push(g);
    lib.set("default_operating_conditions", oc);
    Ok(lib)
}

/// A pin's measured capacitances, in the library's capacitive_load_unit.
#[derive(Clone, Debug)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// One state's leakage: its `when` and its value in the library's leakage_power_unit.
#[derive(Clone, Debug)]
pub struct StateValue {
    pub when: String,
    pub value: f64,
}

/// The cell group: the kit cell's pg_pins, pins (direction, functions, flags) and storage
/// groups; our capacitances on every input pin; our cell_leakage_power (the mean of the
/// states) and one leakage_power group per state on the primary power pin.
pub fn cell_group(kit_cell: &Group, power_pin: &str, states: &[StateValue], caps: &[PinCapacitance]) -> Result<Group> {
    let name = kit_cell.names.join(",");
    if states.is_empty() {
        bail!("cell {name}: no leakage states");
    }
    let mut cell = Group::new("cell", &[&name]);
    for a in &kit_cell.attributes {
        if CELL_ATTRIBUTES.contains(&a.name.as_str()) {
            cell.attributes.push(a.clone());
        }
    }
    let mean = states.iter().map(|s| s.value).sum::<f64>() / states.len() as f64;
    cell.set("cell_leakage_power", sig(mean, 6));
    cell.groups.extend(kit_cell.groups_of("pg_pin").cloned());
    for s in states {
        let mut g = Group::new("leakage_power", &[]);
        g.set_quoted("when", &s.when).set("value", sig(s.value, 6)).set("related_pg_pin", power_pin);
        cell.groups.push(g);
    }
    for kit_pin in kit_cell.groups_of("pin") {
        let mut pin = Group::new("pin", &kit_pin.names.iter().map(String::as_str).collect::<Vec<_>>());
        for a in &kit_pin.attributes {
            if PIN_ATTRIBUTES.contains(&a.name.as_str()) {
                pin.attributes.push(a.clone());
            }
        }
        let input = kit_pin.simple("direction").is_some_and(|(v, _)| v.text == "input");
        if input {
            let pin_name = kit_pin.names.first().context("pin group without a name")?;
            let c = caps
                .iter()
                .find(|c| &c.pin == pin_name)
                .with_context(|| format!("cell {name}: no measured capacitance for input pin {pin_name}"))?;
            pin.set("capacitance", sig((c.rise + c.fall) / 2.0, 6))
                .set("rise_capacitance", sig(c.rise, 6))
                .set("fall_capacitance", sig(c.fall, 6));
        }
        // functions are quoted (Yosys's parser is strict)
        for a in &mut pin.attributes {
            if let AttributeValue::Simple(v) = &mut a.value {
                if a.name.ends_with("function") {
                    v.quoted = true;
                }
            }
        }
        cell.groups.push(pin);
    }
    for kind in STORAGE_GROUPS {
        cell.groups.extend(kit_cell.groups_of(kind).cloned());
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_and_names() {
        assert_eq!(sig(190.1263, 6), "190.126");
        assert_eq!(sig(0.0512345678, 6), "0.0512346");
        assert_eq!(sig(12345678.0, 3), "12345678");
        assert_eq!(sig(1.5e-7, 3), "1.50e-7");
        assert_eq!(operating_conditions_name(0.63, 150.0), "PVT_0P63V_150C");
        assert_eq!(operating_conditions_name(0.77, -40.0), "PVT_0P77V_M40C");
        assert_eq!(operating_conditions_name(0.7, 25.0), "PVT_0P7V_25C");
    }
}
