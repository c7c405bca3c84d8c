//! Liberty logic functions

use anyhow::{Result, bail};

/// A parsed Liberty function such as "!((A1 & A2) | B)"
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Pin(String),
    Constant(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Timing sense of one arc
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens, position: 0 };
        let expr = parser.or()?;
        if parser.position != parser.tokens.len() {
            bail!("function '{text}': unexpected '{}'", parser.tokens[parser.position]);
        }
        Ok(expr)
    }

    pub fn evaluate(&self, value: &dyn Fn(&str) -> Result<bool>) -> Result<bool> {
        Ok(match self {
            Expr::Pin(name) => value(name)?,
            Expr::Constant(constant) => *constant,
            Expr::Not(inner) => !inner.evaluate(value)?,
            Expr::And(left, right) => left.evaluate(value)? & right.evaluate(value)?,
            Expr::Or(left, right) => left.evaluate(value)? | right.evaluate(value)?,
            Expr::Xor(left, right) => left.evaluate(value)? ^ right.evaluate(value)?,
        })
    }

    pub fn pins(&self) -> Vec<String> {
        let mut pins = Vec::new();
        self.collect(&mut pins);
        pins.sort();
        pins.dedup();
        pins
    }

    fn collect(&self, pins: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => pins.push(name.clone()),
            Expr::Constant(_) => {}
            Expr::Not(inner) => inner.collect(pins),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(pins);
                right.collect(pins);
            }
        }
    }

    /// Output with `pin` at `level` and the other pins as in `side`
    pub fn with(&self, pin: &str, level: bool, side: &[(String, bool)]) -> Result<bool> {
        self.evaluate(&|name| {
            if name == pin {
                return Ok(level);
            }
            side.iter()
                .find(|(side_pin, _)| side_pin == name)
                .map(|(_, value)| *value)
                .ok_or_else(|| anyhow::anyhow!("pin {name} has no side value"))
        })
    }

    /// Timing sense of `pin`, from the function over every state of the other pins
    pub fn sense(&self, pin: &str) -> Result<Sense> {
        let others: Vec<String> = self.pins().into_iter().filter(|name| name != pin).collect();
        if others.len() == self.pins().len() {
            bail!("pin {pin} is not in the function");
        }
        let (mut rises, mut falls) = (false, false);
        for state in 0..(1usize << others.len()) {
            let side: Vec<(String, bool)> = others
                .iter()
                .enumerate()
                .map(|(index, name)| (name.clone(), state >> index & 1 == 1))
                .collect();
            let low = self.with(pin, false, &side)?;
            let high = self.with(pin, true, &side)?;
            rises |= !low && high;
            falls |= low && !high;
        }
        Ok(match (rises, falls) {
            (true, false) => Sense::Positive,
            (false, true) => Sense::Negative,
            (true, true) => Sense::NonUnate,
            (false, false) => bail!("pin {pin} never changes the output"),
        })
    }

    /// Whether a rising `pin` makes the output rise in the given side state
    pub fn output_rises(&self, pin: &str, side: &[(String, bool)]) -> Result<bool> {
        let low = self.with(pin, false, side)?;
        let high = self.with(pin, true, side)?;
        if low == high {
            bail!("pin {pin} does not switch the output in side state {side:?}");
        }
        Ok(high)
    }
}

fn tokenize(text: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&character) = chars.peek() {
        if character.is_whitespace() {
            chars.next();
        } else if "!()&|^*+'".contains(character) {
            tokens.push(character.to_string());
            chars.next();
        } else if character.is_ascii_alphanumeric() || character == '_' {
            let mut name = String::new();
            while let Some(&next) = chars.peek() {
                if next.is_ascii_alphanumeric() || next == '_' {
                    name.push(next);
                    chars.next();
                } else {
                    break;
                }
            }
            tokens.push(name);
        } else {
            bail!("function '{text}': unexpected character '{character}'");
        }
    }
    if tokens.is_empty() {
        bail!("empty function");
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<String>,
    position: usize,
}

impl Parser {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.position).map(String::as_str)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some("|") | Some("+")) {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some("^") {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while matches!(self.peek(), Some("&") | Some("*")) {
            self.position += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.peek() {
            Some("!") => {
                self.position += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some("(") => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    bail!("missing ')'");
                }
                self.position += 1;
                inner
            }
            Some("0") => {
                self.position += 1;
                Expr::Constant(false)
            }
            Some("1") => {
                self.position += 1;
                Expr::Constant(true)
            }
            Some(name) if name.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') => {
                let pin = Expr::Pin(name.to_string());
                self.position += 1;
                pin
            }
            Some(other) => bail!("unexpected '{other}'"),
            None => bail!("function ends early"),
        };
        while self.peek() == Some("'") {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn senses_of_the_six_cells() {
        let cases = [
            ("!A", "A", Sense::Negative),
            ("A", "A", Sense::Positive),
            ("!(A & B)", "B", Sense::Negative),
            ("!((A1 & A2) | B)", "A1", Sense::Negative),
            ("!((A1 & A2) | B)", "B", Sense::Negative),
            ("(A ^ B)", "A", Sense::NonUnate),
            ("!((A & B) | (B & C) | (A & C))", "C", Sense::Negative),
            ("(A * B) + C'", "C", Sense::Negative),
        ];
        for (function, pin, sense) in cases {
            let expr = Expr::parse(function).unwrap();
            println!("{function} pin {pin}: {:?}", expr.sense(pin).unwrap());
            assert_eq!(expr.sense(pin).unwrap(), sense, "{function} {pin}");
        }
    }

    #[test]
    fn edges_follow_the_function() {
        let aoi = Expr::parse("!((A1 & A2) | B)").unwrap();
        let side = vec![("A1".to_string(), true), ("B".to_string(), false)];
        assert!(!aoi.output_rises("A2", &side).unwrap());
        let xor = Expr::parse("A ^ B").unwrap();
        assert!(xor.output_rises("A", &[("B".into(), false)]).unwrap());
        assert!(!xor.output_rises("A", &[("B".into(), true)]).unwrap());
        let blocked = vec![("A1".to_string(), true), ("B".to_string(), true)];
        assert!(aoi.output_rises("A2", &blocked).is_err());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "!(A & B", "A & ", "A $ B", "A B"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
        assert!(Expr::parse("!A").unwrap().sense("B").is_err());
    }
}
