// Liberty syntax

use std::fmt::Write as _;

use anyhow::{Result, anyhow, bail, ensure};

use super::table::Table;

/// Simple attributes whose values are quoted even when they would read as a bare word.
const QUOTED_SIMPLE: [&str; 14] = [
    "function",
    "related_pin",
    "related_power_pin",
    "related_ground_pin",
    "related_bus_pins",
    "pg_function",
    "three_state",
    "next_state",
    "clocked_on",
    "when",
    "sdf_cond",
    "date",
    "revision",
    "comment",
];

/// Complex attributes whose values are always quoted.
const QUOTED_COMPLEX: [&str; 4] = ["index_1", "index_2", "index_3", "values"];

const INDEX_NAMES: [&str; 3] = ["index_1", "index_2", "index_3"];

/// Liberty group such as `cell (INVx1) { ... }`. Line numbers start at 1, and 0 marks a
/// group built in code.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub items: Vec<Item>,
    pub line: usize,
}

/// Statement inside a group. Values hold the text without quotes.
#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Simple {
        name: String,
        value: String,
        line: usize,
    },
    Complex {
        name: String,
        values: Vec<String>,
        line: usize,
    },
    Group(Group),
}

impl Item {
    pub fn name(&self) -> &str {
        match self {
            Item::Simple { name, .. } | Item::Complex { name, .. } => name,
            Item::Group(group) => &group.kind,
        }
    }

    pub fn line(&self) -> usize {
        match self {
            Item::Simple { line, .. } | Item::Complex { line, .. } => *line,
            Item::Group(group) => group.line,
        }
    }
}

impl Group {
    pub fn new(kind: impl Into<String>, args: Vec<String>) -> Self {
        Self {
            kind: kind.into(),
            args,
            items: Vec::new(),
            line: 0,
        }
    }

    pub fn push_simple(&mut self, name: impl Into<String>, value: impl Into<String>) {
        self.items.push(Item::Simple {
            name: name.into(),
            value: value.into(),
            line: 0,
        });
    }

    pub fn push_complex(&mut self, name: impl Into<String>, values: Vec<String>) {
        self.items.push(Item::Complex {
            name: name.into(),
            values,
            line: 0,
        });
    }

    pub fn push_group(&mut self, group: Group) {
        self.items.push(Item::Group(group));
    }

    /// Group header as written, for messages (`cell (INVx1)`).
    pub fn label(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }

    /// First simple attribute of that name.
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.simple_with_line(name).map(|(value, _)| value)
    }

    pub fn require_simple(&self, name: &str) -> Result<&str> {
        self.simple(name).ok_or_else(|| self.missing(name))
    }

    /// Simple attribute read as a finite number.
    pub fn float(&self, name: &str) -> Result<f64> {
        let (value, line) = self
            .simple_with_line(name)
            .ok_or_else(|| self.missing(name))?;
        match value.trim().parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => bail!(
                "line {line}: attribute {name} of {} is not a number: '{value}'",
                self.label()
            ),
        }
    }

    /// Simple attribute read as a finite number that `allowed` accepts; `rule` says why another cannot be.
    pub fn float_where(&self, name: &str, allowed: impl Fn(f64) -> bool, rule: &str) -> Result<f64> {
        let number = self.float(name)?;
        if !allowed(number) {
            let (_, line) = self.simple_with_line(name).expect("read above");
            bail!("line {line}: attribute {name} of {} is {number}, {rule}", self.label());
        }
        Ok(number)
    }

    /// First complex attribute of that name.
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex_with_line(name).map(|(values, _)| values)
    }

    pub fn require_complex(&self, name: &str) -> Result<&[String]> {
        self.complex(name).ok_or_else(|| self.missing(name))
    }

    /// Direct child groups of that kind, in file order.
    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    /// First child group of that kind whose first argument is `arg`.
    pub fn group(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(group)
                if group.kind == kind && group.args.first().map(String::as_str) == Some(arg) =>
            {
                Some(group)
            }
            _ => None,
        })
    }

    pub fn require_group(&self, kind: &str, arg: &str) -> Result<&Group> {
        self.group(kind, arg).ok_or_else(|| {
            anyhow!(
                "line {}: group {} has no group {kind} ({arg})",
                self.line,
                self.label()
            )
        })
    }

    /// Read this group as a Liberty table.
    ///
    /// The group holds `index_1`, optionally `index_2` and `index_3`, each one quoted
    /// list, and `values` with one quoted row per combination of all but the last
    /// index, each row running over the last index. Indices are not taken from an
    /// `lu_table_template`, so every table must carry its own.
    pub fn table(&self) -> Result<Table> {
        let label = self.label();

        // Read the indices
        let mut axes = Vec::new();
        for name in INDEX_NAMES {
            let Some((values, line)) = self.complex_with_line(name) else {
                break;
            };
            ensure!(
                values.len() == 1,
                "line {line}: {name} of {label} must hold one quoted list, found {} entries",
                values.len()
            );
            axes.push(parse_list(&values[0], line, &format!("{name} of {label}"))?);
        }
        ensure!(
            !axes.is_empty(),
            "line {}: table {label} has no index_1",
            self.line
        );
        if let Some(name) = INDEX_NAMES[axes.len()..]
            .iter()
            .find(|name| self.complex(name).is_some())
        {
            bail!(
                "line {}: table {label} has {name} without {}",
                self.line,
                INDEX_NAMES[axes.len()]
            );
        }

        // Read the rows
        let (rows, line) = self
            .complex_with_line("values")
            .ok_or_else(|| anyhow!("line {}: table {label} has no values", self.line))?;
        let row_length = axes[axes.len() - 1].len();
        let row_count: usize = axes[..axes.len() - 1].iter().map(Vec::len).product();
        ensure!(
            rows.len() == row_count,
            "line {line}: values of {label} holds {} rows, the indices need {row_count}",
            rows.len()
        );
        let mut values = Vec::with_capacity(row_count * row_length);
        for (row, text) in rows.iter().enumerate() {
            let numbers = parse_list(text, line, &format!("values row {} of {label}", row + 1))?;
            ensure!(
                numbers.len() == row_length,
                "line {line}: values row {} of {label} holds {} numbers, the last index needs {row_length}",
                row + 1,
                numbers.len()
            );
            values.extend(numbers);
        }

        Table::new(axes, values)
            .map_err(|error| anyhow!("line {}: table {label}: {error}", self.line))
    }

    /// Table group with indices and values in the layout that `table` reads.
    pub fn from_table(kind: impl Into<String>, args: Vec<String>, table: &Table) -> Self {
        let mut group = Self::new(kind, args);
        for (axis, points) in table.axes.iter().enumerate() {
            group.push_complex(INDEX_NAMES[axis], vec![join_numbers(points)]);
        }
        let row_length = table.axes.last().map_or(1, Vec::len).max(1);
        let rows = table.values.chunks(row_length).map(join_numbers).collect();
        group.push_complex("values", rows);
        group
    }

    /// Liberty text of this group, indented by two spaces per level.
    ///
    /// Kinds and attribute names are written as given. Values are quoted unless they
    /// are a number or a word starting with a letter or underscore, and the
    /// attributes in `QUOTED_SIMPLE` and `QUOTED_COMPLEX` are always quoted.
    pub fn write(&self) -> String {
        let mut text = String::new();
        self.write_into(&mut text, 0);
        text
    }

    fn write_into(&self, text: &mut String, depth: usize) {
        let indent = "  ".repeat(depth);
        let args: Vec<String> = self.args.iter().map(|arg| quote(arg, false)).collect();
        let _ = writeln!(text, "{indent}{} ({}) {{", self.kind, args.join(", "));

        for (position, item) in self.items.iter().enumerate() {
            match item {
                Item::Simple { name, value, .. } => {
                    let value = quote(value, QUOTED_SIMPLE.contains(&name.as_str()));
                    let _ = writeln!(text, "{indent}  {name} : {value};");
                }
                Item::Complex { name, values, .. } => {
                    let always = QUOTED_COMPLEX.contains(&name.as_str());
                    let quoted: Vec<String> =
                        values.iter().map(|value| quote(value, always)).collect();

                    // Put table rows one per line, the way Liberty writers lay them out
                    if name == "values" && quoted.len() > 1 {
                        let _ = writeln!(text, "{indent}  {name} ( \\");
                        for (row, value) in quoted.iter().enumerate() {
                            let separator = if row + 1 < quoted.len() { "," } else { "" };
                            let _ = writeln!(text, "{indent}    {value}{separator} \\");
                        }
                        let _ = writeln!(text, "{indent}  );");
                    } else {
                        let _ = writeln!(text, "{indent}  {name} ({});", quoted.join(", "));
                    }
                }
                Item::Group(group) => {
                    if position > 0 {
                        text.push('\n');
                    }
                    group.write_into(text, depth + 1);
                }
            }
        }

        let _ = writeln!(text, "{indent}}}");
    }

    fn missing(&self, name: &str) -> anyhow::Error {
        anyhow!(
            "line {}: group {} has no attribute {name}",
            self.line,
            self.label()
        )
    }

    fn simple_with_line(&self, wanted: &str) -> Option<(&str, usize)> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name, value, line } if name == wanted => Some((value.as_str(), *line)),
            _ => None,
        })
    }

    fn complex_with_line(&self, wanted: &str) -> Option<(&[String], usize)> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name, values, line } if name == wanted => {
                Some((values.as_slice(), *line))
            }
            _ => None,
        })
    }
}

/// Parse a comma-separated number list such as `"1, 2, 3"`.
pub fn parse_float_list(text: &str, line: usize) -> Result<Vec<f64>> {
    parse_list(text, line, "number list")
}

fn parse_list(text: &str, line: usize, what: &str) -> Result<Vec<f64>> {
    ensure!(!text.trim().is_empty(), "line {line}: {what} is empty");
    text.split(',')
        .enumerate()
        .map(|(position, entry)| {
            let entry = entry.trim();
            ensure!(
                !entry.is_empty(),
                "line {line}: {what}: entry {} is empty",
                position + 1
            );
            match entry.parse::<f64>() {
                Ok(number) if number.is_finite() => Ok(number),
                _ => bail!(
                    "line {line}: {what}: entry {} is not a number: '{entry}'",
                    position + 1
                ),
            }
        })
        .collect()
}

/// Number text with 7 significant digits, so it reads back within 5e-7 relative.
///
/// Magnitudes from 1e-4 up to 1e7 are written plainly and others in exponent form,
/// with trailing zeros dropped in both (`0.35`, `1250`, `2.5e-9`).
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    if !value.is_finite() {
        return value.to_string();
    }

    let scientific = format!("{value:.6e}");
    let Some((mantissa, exponent)) = scientific.split_once('e') else {
        return scientific;
    };
    let Ok(exponent) = exponent.parse::<i32>() else {
        return scientific;
    };
    if (-4..7).contains(&exponent) {
        let decimals = (6 - exponent) as usize;
        trim_fraction(&format!("{value:.decimals$}"))
    } else {
        format!("{}e{exponent}", trim_fraction(mantissa))
    }
}

fn trim_fraction(text: &str) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text.to_string()
    }
}

fn join_numbers(numbers: &[f64]) -> String {
    numbers
        .iter()
        .map(|&number| format_number(number))
        .collect::<Vec<_>>()
        .join(", ")
}

fn is_bare(character: char) -> bool {
    character.is_ascii_alphanumeric() || "_.-+[]".contains(character)
}

fn quote(value: &str, always: bool) -> String {
    let number = value.parse::<f64>().is_ok_and(f64::is_finite);
    let word = value
        .chars()
        .next()
        .is_some_and(|first| first.is_ascii_alphabetic() || first == '_');
    if !always && (number || word) && value.chars().all(is_bare) {
        return value.to_string();
    }
    let escaped = value.replace('\\', "\\\\").replace('"', "\\\"");
    format!("\"{escaped}\"")
}

/// An error of a group read from `source`, in the form `SOURCE:LINE: message`. Readers of groups
/// begin their messages with `line N: `; a message without a line gets the source alone.
pub fn located(source: &str, error: &anyhow::Error) -> anyhow::Error {
    let text = format!("{error:#}");
    if text.starts_with(&format!("{source}:")) {
        return anyhow!(text);
    }
    let line = text.strip_prefix("line ").and_then(|rest| rest.split_once(": ")).filter(|(number, _)| number.parse::<usize>().is_ok());
    match line {
        Some((number, message)) => anyhow!("{source}:{number}: {message}"),
        None => anyhow!("{source}: {text}"),
    }
}

/// Parse Liberty text holding exactly one top-level group.
///
/// Errors start with `source_name:line`.
pub fn parse(text: &str, source_name: &str) -> Result<Group> {
    let tokens = tokenize(text, source_name)?;
    let mut parser = Parser {
        tokens,
        position: 0,
        source: source_name,
    };

    // Read the top-level group
    let first = parser.peek().clone();
    if first.kind == TokenKind::End {
        bail!("{source_name}:{}: no group found", first.line);
    }
    let group = match parser.item()? {
        Item::Group(group) => group,
        item => bail!(
            "{source_name}:{}: file must hold one group, found attribute {} outside any group",
            item.line(),
            item.name()
        ),
    };

    // Reject anything after it
    let rest = parser.peek();
    if rest.kind != TokenKind::End {
        bail!(
            "{source_name}:{}: {} after the end of group {} (opened at line {})",
            rest.line,
            rest.kind.describe(),
            group.label(),
            group.line
        );
    }
    Ok(group)
}

#[derive(Debug, Clone, PartialEq)]
enum TokenKind {
    Word(String),
    Quoted(String),
    Symbol(char),
    End,
}

impl TokenKind {
    fn describe(&self) -> String {
        match self {
            TokenKind::Word(word) => format!("'{word}'"),
            TokenKind::Quoted(text) => format!("string \"{text}\""),
            TokenKind::Symbol(symbol) => format!("'{symbol}'"),
            TokenKind::End => "end of file".to_string(),
        }
    }
}

#[derive(Debug, Clone)]
struct Token {
    kind: TokenKind,
    line: usize,
}

/// Skip blanks after a backslash. Returns the index of the newline that ends the
/// continuation, if the backslash is one.
fn continuation_end(characters: &[char], backslash: usize) -> Option<usize> {
    let mut next = backslash + 1;
    while next < characters.len() && matches!(characters[next], ' ' | '\t' | '\r') {
        next += 1;
    }
    (next < characters.len() && characters[next] == '\n').then_some(next)
}

fn tokenize(text: &str, source: &str) -> Result<Vec<Token>> {
    let characters: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut position = 0;

    while position < characters.len() {
        let character = characters[position];
        let following = characters.get(position + 1).copied();
        match character {
            '\n' => {
                line += 1;
                position += 1;
            }
            _ if character.is_whitespace() => position += 1,

            // Join continued lines
            '\\' => match continuation_end(&characters, position) {
                Some(newline) => {
                    line += 1;
                    position = newline + 1;
                }
                None if characters[position + 1..].iter().all(|c| c.is_whitespace()) => {
                    position = characters.len();
                }
                None => bail!("{source}:{line}: backslash is not at the end of the line"),
            },

            // Skip comments
            '/' if following == Some('*') => {
                let start = line;
                position += 2;
                loop {
                    match characters.get(position) {
                        None => bail!("{source}:{start}: comment opened here is not closed"),
                        Some('*') if characters.get(position + 1) == Some(&'/') => {
                            position += 2;
                            break;
                        }
                        Some('\n') => line += 1,
                        Some(_) => {}
                    }
                    position += 1;
                }
            }
            '/' if following == Some('/') => {
                while position < characters.len() && characters[position] != '\n' {
                    position += 1;
                }
            }

            // Read a quoted string
            '"' => {
                let start = line;
                let mut value = String::new();
                position += 1;
                loop {
                    match characters.get(position) {
                        None | Some('\n') => {
                            bail!("{source}:{start}: string opened here is not closed on its line")
                        }
                        Some('"') => {
                            position += 1;
                            break;
                        }
                        Some('\\') => {
                            if let Some(newline) = continuation_end(&characters, position) {
                                line += 1;
                                position = newline + 1;
                                continue;
                            }
                            match characters.get(position + 1) {
                                Some(&escaped @ ('"' | '\\')) => {
                                    value.push(escaped);
                                    position += 2;
                                }
                                _ => {
                                    value.push('\\');
                                    position += 1;
                                }
                            }
                        }
                        Some(&other) => {
                            value.push(other);
                            position += 1;
                        }
                    }
                }
                tokens.push(Token {
                    kind: TokenKind::Quoted(value),
                    line: start,
                });
            }

            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                tokens.push(Token {
                    kind: TokenKind::Symbol(character),
                    line,
                });
                position += 1;
            }

            _ if is_bare(character) => {
                let start = position;
                while position < characters.len() && is_bare(characters[position]) {
                    position += 1;
                }
                tokens.push(Token {
                    kind: TokenKind::Word(characters[start..position].iter().collect()),
                    line,
                });
            }

            _ => bail!(
                "{source}:{line}: unexpected character '{}'",
                character.escape_debug()
            ),
        }
    }

    tokens.push(Token {
        kind: TokenKind::End,
        line,
    });
    Ok(tokens)
}

struct Parser<'a> {
    tokens: Vec<Token>,
    position: usize,
    source: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> &Token {
        &self.tokens[self.position]
    }

    fn next(&mut self) -> Token {
        let token = self.tokens[self.position].clone();
        if token.kind != TokenKind::End {
            self.position += 1;
        }
        token
    }

    fn skip_symbol(&mut self, symbol: char) -> bool {
        if self.peek().kind == TokenKind::Symbol(symbol) {
            self.position += 1;
            true
        } else {
            false
        }
    }

    fn error(&self, line: usize, message: String) -> anyhow::Error {
        anyhow!("{}:{line}: {message}", self.source)
    }

    fn item(&mut self) -> Result<Item> {
        let token = self.next();
        let TokenKind::Word(name) = token.kind else {
            return Err(self.error(
                token.line,
                format!(
                    "expected an attribute or group name, found {}",
                    token.kind.describe()
                ),
            ));
        };
        let line = token.line;

        let token = self.next();
        match token.kind {
            TokenKind::Symbol(':') => {
                let value = self.value(&name)?;
                let value_line = self.tokens[self.position - 1].line;

                // Accept, as OpenSTA does, a value without its semicolon at the end of its
                // line or of its group (the kit's libraries write `area : 0.20412` so)
                let end = self.peek().clone();
                let closed = end.kind == TokenKind::Symbol('}') || end.kind == TokenKind::End || end.line > value_line;
                if !self.skip_symbol(';') && !closed {
                    return Err(self.error(
                        end.line,
                        format!(
                            "expected ';' after the value of {name}, found {}",
                            end.kind.describe()
                        ),
                    ));
                }
                Ok(Item::Simple { name, value, line })
            }
            TokenKind::Symbol('(') => {
                let values = self.list(&name)?;
                if self.skip_symbol('{') {
                    return Ok(Item::Group(self.body(name, values, line)?));
                }

                // Accept a complex attribute without its semicolon
                self.skip_symbol(';');
                Ok(Item::Complex { name, values, line })
            }
            other => Err(self.error(
                token.line,
                format!(
                    "expected ':' or '(' after {name}, found {}",
                    other.describe()
                ),
            )),
        }
    }

    fn value(&mut self, name: &str) -> Result<String> {
        let token = self.next();
        match token.kind {
            TokenKind::Word(text) | TokenKind::Quoted(text) => Ok(text),
            other => Err(self.error(
                token.line,
                format!("expected a value for {name}, found {}", other.describe()),
            )),
        }
    }

    /// Values up to the closing parenthesis, the opening one already read.
    fn list(&mut self, name: &str) -> Result<Vec<String>> {
        let mut values = Vec::new();
        if self.skip_symbol(')') {
            return Ok(values);
        }
        loop {
            values.push(self.value(name)?);
            let token = self.next();
            match token.kind {
                TokenKind::Symbol(',') => {}
                TokenKind::Symbol(')') => return Ok(values),
                other => {
                    return Err(self.error(
                        token.line,
                        format!(
                            "expected ',' or ')' in the values of {name}, found {}",
                            other.describe()
                        ),
                    ));
                }
            }
        }
    }

    /// Items up to the closing brace, the opening one already read.
    fn body(&mut self, kind: String, args: Vec<String>, line: usize) -> Result<Group> {
        let mut group = Group {
            kind,
            args,
            items: Vec::new(),
            line,
        };
        loop {
            let token = self.peek();
            match token.kind {
                TokenKind::Symbol('}') => {
                    self.position += 1;
                    self.skip_symbol(';');
                    return Ok(group);
                }
                TokenKind::End => {
                    return Err(self.error(
                        token.line,
                        format!(
                            "end of file inside group {} opened at line {line}",
                            group.label()
                        ),
                    ));
                }
                _ => group.items.push(self.item()?),
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SOURCE: &str = "test.lib";

    fn surface(x: f64, y: f64) -> f64 {
        x * x + 3.0 * y + x * y * y
    }

    fn without_lines(group: &Group) -> Group {
        Group {
            kind: group.kind.clone(),
            args: group.args.clone(),
            line: 0,
            items: group
                .items
                .iter()
                .map(|item| match item {
                    Item::Simple { name, value, .. } => Item::Simple {
                        name: name.clone(),
                        value: value.clone(),
                        line: 0,
                    },
                    Item::Complex { name, values, .. } => Item::Complex {
                        name: name.clone(),
                        values: values.clone(),
                        line: 0,
                    },
                    Item::Group(inner) => Item::Group(without_lines(inner)),
                })
                .collect(),
        }
    }

    #[test]
    fn located_errors_take_one_form() {
        let at_line = anyhow!("line 12: group pin (A) has no attribute direction");
        assert_eq!(located("a.csm", &at_line).to_string(), "a.csm:12: group pin (A) has no attribute direction");
        let wrapped = anyhow!("bad sign").context("line 7");
        assert_eq!(located("a.csm", &wrapped).to_string(), "a.csm:7: bad sign");
        assert_eq!(located("a.csm", &anyhow!("no cell")).to_string(), "a.csm: no cell");
        assert_eq!(located("a.csm", &anyhow!("lines 3 to 4 differ")).to_string(), "a.csm: lines 3 to 4 differ");
        assert_eq!(located("a.csm", &anyhow!("a.csm:3: stray brace")).to_string(), "a.csm:3: stray brace");
    }

    fn parse_error(text: &str) -> String {
        let message = parse(text, SOURCE).unwrap_err().to_string();
        println!("parse error: {message}");
        message
    }

    fn assert_contains(message: &str, parts: &[&str]) {
        for part in parts {
            assert!(message.contains(part), "'{part}' missing from: {message}");
        }
    }

    const NESTED: &str = r#"library (demo) {
  time_unit : "1ps";
  /* block comment
     over two lines */
  capacitive_load_unit (1, ff);
  cell (INVx1_ASAP7_75t_R) {
    area : 0.08748; // trailing comment
    pin (A) {
      direction : input;
      capacitance : 0.52;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.5, 1, 2, 4");
          index_2 ("0.1, 0.3, 0.7, 1.5");
          values ( \
            "0.555, 1.195, 2.595, 5.875", \
            "1.31, 1.99, 3.59, 7.75", \
            "4.32, 5.08, 7.08, 13", \
            "16.34, 17.26, 20.06, 29.5" \
          );
        }
      }
    }
  }
}
"#;

    fn cell_rise(library: &Group) -> &Group {
        library
            .group("cell", "INVx1_ASAP7_75t_R")
            .and_then(|cell| cell.group("pin", "Y"))
            .and_then(|pin| pin.groups("timing").next())
            .and_then(|timing| timing.group("cell_rise", "delay_template"))
            .expect("cell_rise table")
    }

    #[test]
    fn parses_nested_groups() {
        let library = parse(NESTED, SOURCE).unwrap();
        println!(
            "parsed {} with {} items",
            library.label(),
            library.items.len()
        );
        assert_eq!(library.kind, "library");
        assert_eq!(library.args, ["demo"]);
        assert_eq!(library.line, 1);
        assert_eq!(library.simple("time_unit"), Some("1ps"));
        assert_eq!(
            library.complex("capacitive_load_unit").unwrap(),
            ["1", "ff"]
        );
        assert_eq!(library.items[1].line(), 5);

        let cell = library.group("cell", "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(cell.line, 6);
        assert_eq!(cell.float("area").unwrap(), 0.08748);
        let pins: Vec<&str> = cell.groups("pin").map(|pin| pin.args[0].as_str()).collect();
        assert_eq!(pins, ["A", "Y"]);

        let input = cell.group("pin", "A").unwrap();
        assert_eq!(input.require_simple("direction").unwrap(), "input");
        assert_eq!(input.float("capacitance").unwrap(), 0.52);

        let output = cell.require_group("pin", "Y").unwrap();
        assert_eq!(output.simple("function"), Some("(!A)"));
        let timing = output.groups("timing").next().unwrap();
        assert!(timing.args.is_empty());
        assert_eq!(timing.line, 15);
        assert_eq!(timing.simple("related_pin"), Some("A"));

        let rise = cell_rise(&library);
        let values = rise
            .items
            .iter()
            .find(|item| item.name() == "values")
            .unwrap();
        assert_eq!(values.line(), 20);
        assert_eq!(rise.complex("values").unwrap().len(), 4);

        assert!(cell.group("pin", "B").is_none());
        assert!(cell.require_group("pin", "B").is_err());
        assert!(library.group("cell", "NAND2x1").is_none());
        assert_eq!(library.groups("pin").count(), 0);
    }

    #[test]
    fn reads_table_with_distinct_corners() {
        let library = parse(NESTED, SOURCE).unwrap();
        let table = cell_rise(&library).table().unwrap();
        assert_eq!(table.shape(), [4, 4]);

        // Check the grid against x*x + 3*y + x*y*y
        for (row, &x) in [0.5, 1.0, 2.0, 4.0].iter().enumerate() {
            for (column, &y) in [0.1, 0.3, 0.7, 1.5].iter().enumerate() {
                assert!((table.value(&[row, column]) - surface(x, y)).abs() < 1e-9);
            }
        }

        // Interpolate a quarter into cell [1, 2] x [0.3, 0.7]
        let low = 1.99 + (5.08 - 1.99) * 0.25;
        let high = 3.59 + (7.08 - 3.59) * 0.25;
        let expected = low + (high - low) * 0.25;
        let got = table.at(&[1.25, 0.4]).unwrap();
        println!("table off grid: got {got}, expected {expected}");
        assert!((got - expected).abs() < 1e-12);
        assert!((got - 3.1875).abs() < 1e-12);

        // Interpolate in the last interval of both axes
        let low = 7.08 + (20.06 - 7.08) * 0.5;
        let high = 13.0 + (29.5 - 13.0) * 0.5;
        let expected = low + (high - low) * 0.625;
        let got = table.at(&[3.0, 1.2]).unwrap();
        println!("table last interval: got {got}, expected {expected}");
        assert!((got - expected).abs() < 1e-12);
        assert!((got - 18.37).abs() < 1e-12);
    }

    #[test]
    fn reads_three_axis_table() {
        let text = r#"table (t3) {
  index_1 ("1, 2");
  index_2 ("10, 20, 40");
  index_3 ("0.5, 1.5");
  values ("1, 2", "3, 5", "7, 11", "13, 17", "19, 23", "29, 31");
}
"#;
        let table = parse(text, SOURCE).unwrap().table().unwrap();
        assert_eq!(table.shape(), [2, 3, 2]);
        assert_eq!(table.value(&[0, 1, 1]), 5.0);
        assert_eq!(table.value(&[1, 0, 0]), 13.0);
        assert_eq!(table.value(&[1, 2, 1]), 31.0);

        // Rows (1, 20) and (1, 40), (2, 20) and (2, 40) a quarter along index_3
        // give 3.5, 8, 20 and 29.5, halfway along index_2 5.75 and 24.75, then 15.25.
        let got = table.at(&[1.5, 30.0, 0.75]).unwrap();
        println!("3-axis table: got {got}, expected 15.25");
        assert!((got - 15.25).abs() < 1e-12);
    }

    fn demo_library() -> (Group, Vec<Table>) {
        let x = [0.5, 1.0, 2.0, 4.0];
        let y = [0.1, 0.3, 0.7, 1.5];
        let values = x
            .iter()
            .flat_map(|&x| y.iter().map(move |&y| surface(x, y) / 7.0e3))
            .collect();
        let delay = Table::new(vec![x.to_vec(), y.to_vec()], values).unwrap();
        let z = [1.0, 2.0, 5.0];
        let values = (0..x.len() * y.len() * z.len())
            .map(|position| 1.0e6 / 3.0 * (1.0 + position as f64).sqrt() - 2.0e5)
            .collect();
        let noise = Table::new(vec![x.to_vec(), y.to_vec(), z.to_vec()], values).unwrap();
        let current =
            Table::new(vec![vec![0.0, 2.5, 10.0]], vec![0.0, -1.0 / 3.0, 2.0e-9]).unwrap();

        let mut library = Group::new("library", vec!["zephrc demo".to_string()]);
        library.push_simple("time_unit", "1ps");
        library.push_simple("nom_voltage", format_number(0.7));
        library.push_simple("comment", "quote \" and backslash \\ kept");
        library.push_complex(
            "capacitive_load_unit",
            vec!["1".to_string(), "ff".to_string()],
        );

        let mut timing = Group::new("timing", vec![]);
        timing.push_simple("related_pin", "A");
        timing.push_simple("timing_type", "combinational");
        timing.push_group(Group::from_table(
            "cell_rise",
            vec!["delay_template".to_string()],
            &delay,
        ));
        timing.push_group(Group::from_table(
            "noise_rise",
            vec!["noise_template".to_string()],
            &noise,
        ));
        timing.push_group(Group::from_table("current_rise", vec![], &current));

        let mut pin = Group::new("pin", vec!["Y".to_string()]);
        pin.push_simple("direction", "output");
        pin.push_simple("function", "A");
        pin.push_group(timing);

        let mut cell = Group::new("cell", vec!["INVx1_ASAP7_75t_R".to_string()]);
        cell.push_simple("area", format_number(0.08748));
        cell.push_group(pin);
        library.push_group(cell);

        (library, vec![delay, noise, current])
    }

    #[test]
    fn round_trip() {
        let (library, tables) = demo_library();
        let text = library.write();
        println!("{text}");
        let parsed = parse(&text, "round_trip.lib").unwrap();
        assert_eq!(without_lines(&parsed), without_lines(&library));
        assert_eq!(parsed.line, 1);

        // Check the layout
        assert_contains(
            &text,
            &[
                "library (\"zephrc demo\") {",
                "  time_unit : \"1ps\";",
                "  nom_voltage : 0.7;",
                "  comment : \"quote \\\" and backslash \\\\ kept\";",
                "  capacitive_load_unit (1, ff);",
                "      function : \"A\";",
                "        related_pin : \"A\";",
                "        timing_type : combinational;",
                "        cell_rise (delay_template) {",
                "          index_1 (\"0.5, 1, 2, 4\");",
                "          values ( \\\n            \"",
                "\", \\\n            \"",
                "\" \\\n          );",
                "        current_rise () {",
            ],
        );

        // Compare table values
        let timing = parsed
            .group("cell", "INVx1_ASAP7_75t_R")
            .and_then(|cell| cell.group("pin", "Y"))
            .and_then(|pin| pin.groups("timing").next())
            .unwrap();
        let kinds = ["cell_rise", "noise_rise", "current_rise"];
        for (kind, original) in kinds.iter().zip(&tables) {
            let read = timing.groups(kind).next().unwrap().table().unwrap();
            assert_eq!(read.axes, original.axes);
            let worst = read
                .values
                .iter()
                .zip(&original.values)
                .map(|(read, original)| (read - original).abs() / original.abs().max(1e-300))
                .fold(0.0, f64::max);
            println!("{kind}: worst relative error {worst:e}");
            assert!(worst < 1e-6);
            assert_eq!(read.values.len(), original.values.len());
        }
    }

    #[test]
    fn truncated_file_names_open_group() {
        let text = "library (demo) {\n  cell (INV) {\n    area : 1.0;\n  }\n";
        let message = parse_error(text);
        assert_contains(
            &message,
            &["test.lib:5:", "end of file", "library (demo)", "line 1"],
        );

        let text = "library (demo) {\n  cell (INV) {\n    area : 1.0;\n";
        let message = parse_error(text);
        assert_contains(&message, &["test.lib:4:", "cell (INV)", "line 2"]);

        let message = parse_error("library (demo) {\n  area : 1.0\n");
        assert_contains(&message, &["test.lib:3:", "end of file", "library (demo)"]);
    }

    #[test]
    fn semicolon_may_be_left_out_at_a_line_break() {
        let text = "library (demo) {\n  area : 0.20412\n  cell_footprint : inv;\n  cell (X) { area : 1.5 }\n}\n";
        let group = parse(text, SOURCE).unwrap();
        assert_eq!(group.float("area").unwrap(), 0.20412);
        assert_eq!(group.simple("cell_footprint"), Some("inv"));
        assert_eq!(group.require_group("cell", "X").unwrap().float("area").unwrap(), 1.5);

        // another attribute on the same line still needs it
        let message = parse_error("library (demo) {\n  area : 1.0 dont_use : true;\n}\n");
        assert_contains(&message, &["test.lib:2:", "expected ';' after the value of area", "'dont_use'"]);
    }

    #[test]
    fn garbled_number_in_values() {
        let text = r#"library (demo) {
  table (t) {
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
    values ( \
      "1, 2, 3", \
      "4, 5x, 6" \
    );
  }
}
"#;
        let table = parse(text, SOURCE).unwrap();
        let message = table
            .groups("table")
            .next()
            .unwrap()
            .table()
            .unwrap_err()
            .to_string();
        println!("garbled values: {message}");
        assert_contains(
            &message,
            &["line 5", "values row 2", "table (t)", "entry 2", "'5x'"],
        );
    }

    #[test]
    fn rejects_bad_tables() {
        let cases = [
            (
                "index_1 (\"1, , 3\");\nvalues (\"1, 2, 3\");",
                &["line 2", "index_1", "entry 2 is empty"][..],
            ),
            (
                "index_1 (\"1, 2\");\nvalues (\"1, 2, 3\");",
                &["line 3", "holds 3 numbers", "needs 2"][..],
            ),
            (
                "index_1 (\"1, 2\");\nindex_2 (\"1, 2\");\nvalues (\"1, 2\");",
                &["line 4", "1 rows", "need 2"][..],
            ),
            ("index_1 (\"1, 2\");", &["line 1", "no values"][..]),
            ("values (\"1, 2\");", &["line 1", "no index_1"][..]),
            (
                "index_1 (\"1, 2\");\nindex_3 (\"1, 2\");\nvalues (\"1, 2\");",
                &["index_3 without index_2"][..],
            ),
            (
                "index_1 (\"1\", \"2\");\nvalues (\"1, 2\");",
                &["line 2", "one quoted list"][..],
            ),
            (
                "index_1 (\"2, 1\");\nvalues (\"1, 2\");",
                &["line 1", "not strictly increasing"][..],
            ),
            (
                "index_1 (\"1, 2\");\nvalues (\"1, nan\");",
                &["line 3", "'nan'"][..],
            ),
        ];
        for (body, parts) in cases {
            let text = format!("table (t) {{\n{body}\n}}\n");
            let message = parse(&text, SOURCE)
                .unwrap()
                .table()
                .unwrap_err()
                .to_string();
            println!("bad table: {message}");
            assert_contains(&message, parts);
        }
    }

    #[test]
    fn unterminated_string() {
        let message =
            parse_error("library (demo) {\n  cell (INV) {\n    related_pin : \"A;\n  }\n}\n");
        assert_contains(&message, &["test.lib:3:", "string"]);

        let message = parse_error("library (demo) {\n  comment : \"open");
        assert_contains(&message, &["test.lib:2:", "string"]);
    }

    #[test]
    fn unterminated_comment() {
        let message = parse_error("library (demo) {\n  /* open\n  area : 1;\n}\n");
        assert_contains(&message, &["test.lib:2:", "comment"]);
    }

    #[test]
    fn stray_characters() {
        let message = parse_error("library (demo) {\n  cell (INV) {\n    area @ 1;\n  }\n}\n");
        assert_contains(&message, &["test.lib:3:", "unexpected character '@'"]);

        let message = parse_error("library (demo) {\n  area : 1 \\ ;\n}\n");
        assert_contains(&message, &["test.lib:2:", "backslash"]);

        let message = parse_error("library (demo) {\n  area : 1;\n}\n}\n");
        assert_contains(
            &message,
            &[
                "test.lib:4:",
                "'}'",
                "after the end of group library (demo)",
            ],
        );
    }

    #[test]
    fn rejects_bad_structure() {
        let cases = [
            ("", &["test.lib:1:", "no group"][..]),
            ("/* only a comment */\n", &["test.lib:2:", "no group"][..]),
            (
                "area : 1;\n",
                &["test.lib:1:", "attribute area outside any group"][..],
            ),
            ("index_1 (\"1, 2\");\n", &["test.lib:1:", "index_1"][..]),
            (
                "library (a) {\n}\nlibrary (b) {\n}\n",
                &["test.lib:3:", "'library'"][..],
            ),
            (
                "library (a b) {\n}\n",
                &["test.lib:1:", "expected ',' or ')'"][..],
            ),
            (
                "library (a, ) {\n}\n",
                &["test.lib:1:", "expected a value"][..],
            ),
            (
                "library (a) {\n  area 1;\n}\n",
                &["test.lib:2:", "expected ':' or '('"][..],
            ),
            (
                "library (a) {\n  area : ;\n}\n",
                &["test.lib:2:", "expected a value for area"][..],
            ),
            (
                "library (a) {\n  \"area\" : 1;\n}\n",
                &["test.lib:2:", "attribute or group name"][..],
            ),
            (
                "library (a) {\n  cell (b) {\n  area : 1; }\n",
                &["test.lib:4:", "library (a)", "line 1"][..],
            ),
        ];
        for (text, parts) in cases {
            let message = parse_error(text);
            assert_contains(&message, parts);
        }
    }

    #[test]
    fn line_continuation() {
        let text = "cell (INV) {\n  area : \\\n    1.5;\n  index_1 (\"1, 2, \\  \r\n3\");\n  pin (A) { capacitance : 0.5; }\n}\n";
        let cell = parse(text, SOURCE).unwrap();
        println!("continued lines: {cell:?}");
        assert_eq!(cell.float("area").unwrap(), 1.5);
        assert_eq!(cell.complex("index_1").unwrap(), ["1, 2, 3"]);
        assert_eq!(cell.items[1].line(), 4);
        assert_eq!(cell.group("pin", "A").unwrap().line, 6);
    }

    #[test]
    fn lenient_forms() {
        let text = "table (t) {\n  index_1 (\"1, 2\")\n  values (\"3, 4\")\n};\n";
        let table = parse(text, SOURCE).unwrap().table().unwrap();
        println!("complex attributes without ';': {table:?}");
        assert_eq!(table.values, [3.0, 4.0]);

        let text = "lib(x){a:\"1\";b(1,2);g(){}}";
        let group = parse(text, SOURCE).unwrap();
        assert_eq!(group.float("a").unwrap(), 1.0);
        assert_eq!(group.complex("b").unwrap(), ["1", "2"]);
        assert_eq!(group.groups("g").count(), 1);
    }

    #[test]
    fn attribute_errors_name_group_and_line() {
        let text = "cell (INV) {\n  area : 1.2.3;\n  size : inf;\n  name : \"\";\n}\n";
        let cell = parse(text, SOURCE).unwrap();

        let message = cell.float("area").unwrap_err().to_string();
        println!("garbled float: {message}");
        assert_contains(&message, &["line 2", "area", "cell (INV)", "'1.2.3'"]);

        let message = cell.float("size").unwrap_err().to_string();
        assert_contains(&message, &["line 3", "size"]);

        let message = cell.float("name").unwrap_err().to_string();
        assert_contains(&message, &["line 4", "name"]);

        let message = cell.float("pitch").unwrap_err().to_string();
        println!("missing float: {message}");
        assert_contains(&message, &["line 1", "cell (INV)", "pitch"]);

        let message = cell.require_simple("pitch").unwrap_err().to_string();
        assert_contains(&message, &["line 1", "cell (INV)", "pitch"]);
        assert!(cell.require_complex("pitch").is_err());
        assert_eq!(cell.require_simple("name").unwrap(), "");
    }

    #[test]
    fn float_lists() {
        assert_eq!(
            parse_float_list("1, 2.5, -3e-2", 7).unwrap(),
            [1.0, 2.5, -0.03]
        );
        assert_eq!(parse_float_list(" 4 ", 7).unwrap(), [4.0]);
        for text in ["", "  ", "1,,2", "1, 2,", "1 2", "1, nan", "1, inf", "0x10"] {
            let message = parse_float_list(text, 7).unwrap_err().to_string();
            println!("list '{text}': {message}");
            assert!(message.contains("line 7"), "{message}");
        }
    }

    #[test]
    fn number_format() {
        let cases = [
            (0.0, "0"),
            (-0.0, "0"),
            (0.35, "0.35"),
            (1250.0, "1250"),
            (2.5e-9, "2.5e-9"),
            (1.0 / 3.0, "0.3333333"),
            (-12.5, "-12.5"),
            (1.0e7, "1e7"),
            (9999999.6, "1e7"),
            (999999.96, "1000000"),
            (1.0e-4, "0.0001"),
            (9.999e-5, "9.999e-5"),
            (123456789.0, "1.234568e8"),
        ];
        for (value, expected) in cases {
            let text = format_number(value);
            println!("{value:e} -> {text}");
            assert_eq!(text, expected);
        }

        // Read back every decade within 5e-7 relative
        for exponent in -15..=15 {
            for mantissa in [1.0, 1.23456789, 4.99999951, 9.9999996] {
                let value = mantissa * 10f64.powi(exponent);
                for signed in [value, -value] {
                    let text = format_number(signed);
                    let read = parse_float_list(&text, 1).unwrap()[0];
                    let error = ((read - signed) / signed).abs();
                    assert!(
                        error <= 5.0e-7 * (1.0 + 1e-9),
                        "{signed:e} -> {text}, error {error:e}"
                    );
                }
            }
        }
    }

    #[test]
    fn quoting() {
        assert_eq!(quote("input", false), "input");
        assert_eq!(quote("_hidden", false), "_hidden");
        assert_eq!(quote("-0.5e-3", false), "-0.5e-3");
        assert_eq!(quote("1ps", false), "\"1ps\"");
        assert_eq!(quote("a b", false), "\"a b\"");
        assert_eq!(quote("", false), "\"\"");
        assert_eq!(quote("-", false), "\"-\"");
        assert_eq!(quote("A", true), "\"A\"");
        assert_eq!(quote("say \"x\"", false), "\"say \\\"x\\\"\"");
    }
}
