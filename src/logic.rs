// Boolean functions in Liberty syntax

use anyhow::{bail, Result};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Input(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// How an output moves when one input rises.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens: &tokens, position: 0, text };
        let expr = parser.or()?;
        if parser.position != tokens.len() {
            bail!("function '{text}': unexpected '{}'", tokens[parser.position]);
        }
        Ok(expr)
    }

    /// Lists the inputs in order of first use.
    pub fn inputs(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Input(name) => {
                if !names.contains(name) {
                    names.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Input(name) => match values.get(name) {
                Some(value) => *value,
                None => bail!("no value for input {name}"),
            },
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }

    /// Finds the sense of the output to one input over every state of the others.
    pub fn sense(&self, input: &str) -> Result<Sense> {
        let others: Vec<String> = self.inputs().into_iter().filter(|name| name != input).collect();
        let (mut rises, mut falls) = (false, false);
        for state in 0..(1u64 << others.len()) {
            let mut values: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, name)| (name.clone(), state >> bit & 1 == 1)).collect();
            values.insert(input.to_string(), false);
            let low = self.eval(&values)?;
            values.insert(input.to_string(), true);
            let high = self.eval(&values)?;
            rises |= !low && high;
            falls |= low && !high;
        }
        Ok(match (rises, falls) {
            (true, false) => Sense::Positive,
            (false, true) => Sense::Negative,
            (true, true) => Sense::Non,
            (false, false) => bail!("the output does not depend on input {input}"),
        })
    }

    /// Writes the function as a Verilog expression.
    pub fn verilog(&self) -> String {
        match self {
            Expr::Constant(value) => (if *value { "1'b1" } else { "1'b0" }).to_string(),
            Expr::Input(name) => name.clone(),
            Expr::Not(inner) => format!("~{}", inner.verilog_operand()),
            Expr::And(left, right) => format!("{} & {}", left.verilog_operand(), right.verilog_operand()),
            Expr::Or(left, right) => format!("{} | {}", left.verilog_operand(), right.verilog_operand()),
            Expr::Xor(left, right) => format!("{} ^ {}", left.verilog_operand(), right.verilog_operand()),
        }
    }

    fn verilog_operand(&self) -> String {
        match self {
            Expr::Constant(_) | Expr::Input(_) | Expr::Not(_) => self.verilog(),
            _ => format!("({})", self.verilog()),
        }
    }
}

/// Writes a `when` condition for a state of some inputs.
pub fn condition(values: &BTreeMap<String, bool>) -> String {
    let terms: Vec<String> = values.iter().map(|(name, value)| if *value { name.clone() } else { format!("!{name}") }).collect();
    terms.join("&")
}

fn tokenize(text: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut word = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    word.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            tokens.push(word);
        } else if "!'&*|+^()".contains(c) {
            tokens.push(c.to_string());
            chars.next();
        } else {
            bail!("function '{text}': character '{c}' is not Liberty syntax");
        }
    }
    if tokens.is_empty() {
        bail!("function is empty");
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [String],
    position: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.position).map(String::as_str)
    }

    fn take(&mut self, token: &str) -> bool {
        if self.peek() == Some(token) {
            self.position += 1;
            true
        } else {
            false
        }
    }

    fn or(&mut self) -> Result<Expr> {
        let mut expr = self.xor()?;
        while self.take("|") || self.take("+") {
            expr = Expr::Or(Box::new(expr), Box::new(self.xor()?));
        }
        Ok(expr)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut expr = self.and()?;
        while self.take("^") {
            expr = Expr::Xor(Box::new(expr), Box::new(self.and()?));
        }
        Ok(expr)
    }

    // Liberty also takes two operands side by side as AND
    fn and(&mut self) -> Result<Expr> {
        let mut expr = self.unary()?;
        loop {
            if self.take("&") || self.take("*") {
                expr = Expr::And(Box::new(expr), Box::new(self.unary()?));
            } else if matches!(self.peek(), Some(token) if token == "(" || token == "!" || is_word(token)) {
                expr = Expr::And(Box::new(expr), Box::new(self.unary()?));
            } else {
                return Ok(expr);
            }
        }
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.take("!") {
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut expr = self.primary()?;
        while self.take("'") {
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }

    fn primary(&mut self) -> Result<Expr> {
        let text = self.text;
        let Some(token) = self.peek().map(str::to_string) else { bail!("function '{text}' ends early") };
        self.position += 1;
        match token.as_str() {
            "(" => {
                let expr = self.or()?;
                if !self.take(")") {
                    bail!("function '{text}': a parenthesis is not closed");
                }
                Ok(expr)
            }
            "0" => Ok(Expr::Constant(false)),
            "1" => Ok(Expr::Constant(true)),
            word if is_word(word) && !word.starts_with(|c: char| c.is_ascii_digit()) => Ok(Expr::Input(word.to_string())),
            other => bail!("function '{text}': unexpected '{other}'"),
        }
    }
}

fn is_word(token: &str) -> bool {
    token.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn parses_operators_and_precedence() {
        let expr = Expr::parse("!(A & B) | C").unwrap();
        assert_eq!(expr.inputs(), vec!["A", "B", "C"]);
        assert!(expr.eval(&values(&[("A", true), ("B", false), ("C", false)])).unwrap());
        assert!(!expr.eval(&values(&[("A", true), ("B", true), ("C", false)])).unwrap());
        let postfix = Expr::parse("(A B)'").unwrap();
        assert_eq!(postfix, Expr::parse("!(A&B)").unwrap());
        assert_eq!(Expr::parse("A+B*C").unwrap(), Expr::parse("A|(B&C)").unwrap());
    }

    #[test]
    fn finds_sense() {
        assert_eq!(Expr::parse("!A").unwrap().sense("A").unwrap(), Sense::Negative);
        assert_eq!(Expr::parse("A").unwrap().sense("A").unwrap(), Sense::Positive);
        assert_eq!(Expr::parse("A^B").unwrap().sense("B").unwrap(), Sense::Non);
        assert!(Expr::parse("A").unwrap().sense("B").is_err());
    }

    #[test]
    fn writes_verilog() {
        assert_eq!(Expr::parse("!A").unwrap().verilog(), "~A");
        assert_eq!(Expr::parse("!(A&B)|C").unwrap().verilog(), "~(A & B) | C");
    }

    #[test]
    fn refuses_garbled_functions() {
        for text in ["", "A &", "(A", "A)", "A $ B", "!", "2A"] {
            assert!(Expr::parse(text).is_err(), "{text} was accepted");
        }
        assert!(Expr::parse("A").unwrap().eval(&values(&[("B", true)])).is_err());
    }
}
