//! SPICE numbers: `20n`, `1.5meg`, `2e-08`, `0.0052662f`, `81.0n`.

use nom::branch::alt;
use nom::bytes::complete::tag_no_case;
use nom::character::complete::{alpha0, char, digit0, digit1, one_of};
use nom::combinator::{all_consuming, map, opt, recognize, value};
use nom::sequence::{pair, preceded, tuple};
use nom::IResult;

/// Mantissa with optional sign, fraction and exponent (`-1.5e-3`, `.5`, `20`).
fn mantissa(input: &str) -> IResult<&str, f64> {
    let digits = alt((recognize(pair(digit1, opt(pair(char('.'), digit0)))), recognize(pair(char('.'), digit1))));
    let exponent = tuple((one_of("eE"), opt(one_of("+-")), digit1));
    let (rest, text) = recognize(tuple((opt(one_of("+-")), digits, opt(exponent))))(input)?;
    // `text` is a valid float literal by construction; map a failure to a parse error anyway.
    match text.parse::<f64>() {
        Ok(v) => Ok((rest, v)),
        Err(_) => Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float))),
    }
}

/// Scale suffix, case-insensitive; `meg` is tried before `m`.
fn scale(input: &str) -> IResult<&str, f64> {
    alt((
        value(1e6, tag_no_case("meg")),
        value(1e12, tag_no_case("t")),
        value(1e9, tag_no_case("g")),
        value(1e3, tag_no_case("k")),
        value(1e-3, tag_no_case("m")),
        value(1e-6, tag_no_case("u")),
        value(1e-9, tag_no_case("n")),
        value(1e-12, tag_no_case("p")),
        value(1e-15, tag_no_case("f")),
    ))(input)
}

/// A whole SPICE number: mantissa, optional scale, then optional unit letters that SPICE ignores
/// (`1.5pF`, `20nm`).
pub(crate) fn parse_number(text: &str) -> Option<f64> {
    let number = map(pair(mantissa, opt(scale)), |(m, s)| m * s.unwrap_or(1.0));
    let parsed: IResult<&str, f64> =
        all_consuming(preceded(opt(char('+')), map(pair(number, alpha0), |(v, _)| v)))(text);
    parsed.ok().map(|(_, v)| v).filter(|v| v.is_finite())
}

#[cfg(test)]
mod tests {
    use super::parse_number;

    fn close(a: Option<f64>, b: f64) -> bool {
        a.is_some_and(|a| (a - b).abs() <= 1e-12 * b.abs())
    }

    #[test]
    fn suffixes_and_exponents() {
        for (text, v) in [
            ("20n", 20e-9),
            ("81.0n", 81e-9),
            ("2e-08", 2e-8),
            ("0.0052662f", 0.0052662e-15),
            ("1.5MEG", 1.5e6),
            ("1.5meg", 1.5e6),
            ("3m", 3e-3),
            ("3M", 3e-3),
            ("2k", 2e3),
            ("4u", 4e-6),
            ("5p", 5e-12),
            ("6g", 6e9),
            ("7T", 7e12),
            (".5", 0.5),
            ("-1.25E+3", -1250.0),
            ("1e-05", 1e-5),
            ("1.5pF", 1.5e-12),
            ("9.89305e-20", 9.89305e-20),
            ("3", 3.0),
        ] {
            assert!(close(parse_number(text), v), "{text} -> {:?}", parse_number(text));
        }
    }

    #[test]
    fn rejects_non_numbers() {
        for text in ["", "n", "abc", "1.2.3", "1n5", "inf", "nan", "e5", "-", "1e999", "1=2"] {
            assert_eq!(parse_number(text), None, "{text}");
        }
    }
}
