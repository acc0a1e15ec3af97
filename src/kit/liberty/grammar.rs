use super::{Attribute, Group, Value};
use anyhow::{Result, anyhow};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1, space0};
use nom::combinator::{opt, recognize};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0_count;
use nom::{IResult, Parser};
use std::borrow::Cow;
use std::cell::Cell;
use std::path::Path;

/// Where parsing stopped and why, kept as the unread rest of the text.
#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Fault { at: input, message: String::new() }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, O> = IResult<&'a str, O, Fault<'a>>;

fn fail<'a, O>(at: &'a str, message: impl Into<String>) -> Parsed<'a, O> {
    Err(nom::Err::Failure(Fault { at, message: message.into() }))
}

/// Turns a parser's plain error into a failure with `message`; a failure from deeper down stands.
fn expect<'a, O>(result: Parsed<'a, O>, at: &'a str, message: impl FnOnce() -> String) -> Parsed<'a, O> {
    match result {
        Err(nom::Err::Error(_)) => fail(at, message()),
        other => other,
    }
}

/// Reads the one top-level group of a Liberty file.
pub fn parse(text: &str, path: &Path) -> Result<Group> {
    let newlines = text.match_indices('\n').map(|(offset, _)| offset).collect();
    let reader = Reader { text, newlines, misaligned: Cell::new(None) };
    reader.file(text).map(|(_, group)| group).map_err(|error| {
        let fault = match error {
            nom::Err::Error(fault) | nom::Err::Failure(fault) => fault,
            nom::Err::Incomplete(_) => Fault { at: "", message: "unexpected end of file".into() },
        };
        let message = if fault.message.is_empty() { "unexpected text".to_string() } else { fault.message };
        let line = if fault.at.is_empty() { reader.newlines.len() + 1 } else { reader.line(fault.at) };
        anyhow!("{}:{line}: {message}", path.display())
    })
}

// TOKENS

/// Blanks, comments and backslash continuations between tokens.
fn blank(input: &str) -> Parsed<'_, ()> {
    let continuation = recognize((char('\\'), space0, opt(char('\r')), char('\n')));
    let (rest, _) = many0_count(alt((multispace1, comment, continuation))).parse(input)?;
    Ok((rest, ()))
}

fn comment(input: &str) -> Parsed<'_, &str> {
    let (rest, _) = tag("/*").parse(input)?;
    match take_until::<_, _, Fault>("*/").parse(rest) {
        Ok((rest, body)) => Ok((&rest[2..], body)),
        Err(_) => fail(input, "unterminated comment"),
    }
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    recognize((take_while1(|c: char| c.is_ascii_alphabetic() || c == '_'), take_while(|c: char| c.is_ascii_alphanumeric() || c == '_')))
        .parse(input)
}

#[derive(Debug)]
enum Token<'a> {
    Quoted(Cow<'a, str>),
    Bare(&'a str),
}

impl Token<'_> {
    fn into_value(self) -> Value {
        match self {
            Token::Quoted(text) => Value::Text(text.into_owned()),
            Token::Bare(text) => match number(text) {
                Some(number) => Value::Number(number),
                None => Value::Text(text.to_string()),
            },
        }
    }

    fn into_text(self) -> String {
        match self {
            Token::Quoted(text) => text.into_owned(),
            Token::Bare(text) => text.to_string(),
        }
    }
}

/// A number as Liberty writes one; words such as `inf` stay words.
pub(super) fn number(text: &str) -> Option<f64> {
    let first = text.bytes().find(|byte| !matches!(byte, b'+' | b'-'))?;
    if first.is_ascii_digit() || first == b'.' { text.parse().ok() } else { None }
}

/// A double-quoted string. A backslash before a line break continues the string on the next line,
/// and a raw line break ends it in error, so that an unclosed quote is reported where it opens.
fn quoted(input: &str) -> Parsed<'_, Cow<'_, str>> {
    let (body, _) = char('"').parse(input)?;
    let bytes = body.as_bytes();
    let mut owned: Option<String> = None;
    let mut start = 0;
    let mut position = 0;
    while position < bytes.len() {
        match bytes[position] {
            b'"' => {
                let text = match owned {
                    Some(mut text) => {
                        text.push_str(&body[start..position]);
                        Cow::Owned(text)
                    }
                    None => Cow::Borrowed(&body[..position]),
                };
                return Ok((&body[position + 1..], text));
            }
            b'\n' => break,
            b'\\' => {
                let after = &body[position + 1..];
                let (rest, continued) = opt(recognize((space0::<_, Fault>, opt(char('\r')), char('\n')))).parse(after)?;
                if continued.is_some() {
                    owned.get_or_insert_with(String::new).push_str(&body[start..position]);
                    position = body.len() - rest.len();
                    start = position;
                } else {
                    position += if after.starts_with('"') { 2 } else { 1 };
                }
            }
            _ => position += 1,
        }
    }
    fail(input, "unterminated string")
}

/// A word or number outside quotes, ending at a delimiter or at the start of a comment.
fn bare(input: &str) -> Parsed<'_, &str> {
    let (_, word) = take_while1(|c: char| !c.is_whitespace() && !"\";,(){}:\\".contains(c)).parse(input)?;
    let length = word.find("/*").unwrap_or(word.len());
    if length == 0 {
        return Err(nom::Err::Error(Fault::from_error_kind(input, ErrorKind::TakeWhile1)));
    }
    Ok((&input[length..], &word[..length]))
}

fn token(input: &str) -> Parsed<'_, Token<'_>> {
    alt((quoted.map(Token::Quoted), bare.map(Token::Bare))).parse(input)
}

/// The next few characters, to show what was found instead.
fn excerpt(input: &str) -> String {
    let word = input.split_whitespace().next().unwrap_or("");
    let shown: String = word.chars().take(24).collect();
    if input.is_empty() { "the end of the file".to_string() } else { format!("'{shown}'") }
}

// STATEMENTS

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

struct Reader<'a> {
    text: &'a str,
    newlines: Vec<usize>,
    /// first closing brace indented unlike the line that opened its group, as (group line, brace line)
    misaligned: Cell<Option<(usize, usize)>>,
}

impl<'a> Reader<'a> {
    fn offset(&self, at: &str) -> usize {
        at.as_ptr() as usize - self.text.as_ptr() as usize
    }

    fn line(&self, at: &str) -> usize {
        let offset = self.offset(at);
        self.newlines.partition_point(|&newline| newline < offset) + 1
    }

    /// Leading blanks of the line holding `at`, or None where something else comes before it.
    fn indent(&self, at: &str) -> Option<&'a str> {
        let offset = self.offset(at);
        let line = self.line(at);
        let begin = if line == 1 { 0 } else { self.newlines[line - 2] + 1 };
        let lead = &self.text[begin..offset];
        lead.bytes().all(|byte| byte == b' ' || byte == b'\t').then_some(lead)
    }

    /// Notes the first group whose closing brace is indented unlike its opening line. That is legal,
    /// but where a brace is missing it points at the group that lost it, rather than at the outermost group.
    fn check_alignment(&self, start: &str, brace: &str) {
        if self.misaligned.get().is_some() {
            return;
        }
        if let (Some(opening), Some(closing)) = (self.indent(start), self.indent(brace))
            && opening != closing
        {
            self.misaligned.set(Some((self.line(start), self.line(brace))));
        }
    }

    fn file(&self, input: &'a str) -> Parsed<'a, Group> {
        let (input, _) = blank(input)?;
        if input.is_empty() {
            return fail(input, "the file holds no library group");
        }
        let (rest, statement) = self.statement(input)?;
        let Statement::Group(group) = statement else {
            return fail(input, "expected a library group at the top of the file");
        };
        let (rest, _) = blank(rest)?;
        if !rest.is_empty() {
            return fail(rest, format!("stray {} after the end of the {} group", excerpt(rest), group.kind));
        }
        Ok((rest, group))
    }

    fn statement(&self, input: &'a str) -> Parsed<'a, Statement> {
        let start = input;
        let line = self.line(start);
        let (input, name) = expect(identifier(input), input, || format!("expected an attribute or group name, found {}", excerpt(input)))?;
        let (input, _) = blank(input)?;

        if let Ok((input, _)) = char::<_, Fault>(':').parse(input) {
            let (input, _) = blank(input)?;
            let (input, value) = expect(token(input), start, || format!("expected a value after '{name} :', found {}", excerpt(input)))?;
            let (input, _) = blank(input)?;
            let input = end_of_statement(input, start, name)?;
            let attribute = Attribute { name: name.to_string(), values: vec![value.into_value()], complex: false, line };
            return Ok((input, Statement::Attribute(attribute)));
        }

        if let Ok((input, _)) = char::<_, Fault>('(').parse(input) {
            let (input, arguments) = arguments(input, start, name)?;
            let (input, _) = blank(input)?;
            if let Ok((input, _)) = char::<_, Fault>('{').parse(input) {
                let names = arguments.into_iter().map(Token::into_text).collect();
                let (input, (attributes, groups)) = self.body(input, start, name)?;
                let group = Group { kind: name.to_string(), names, line, attributes, groups };
                return Ok((input, Statement::Group(group)));
            }
            let input = end_of_statement(input, start, name)?;
            let values = arguments.into_iter().map(Token::into_value).collect();
            return Ok((input, Statement::Attribute(Attribute { name: name.to_string(), values, complex: true, line })));
        }

        fail(start, format!("expected ':' or '(' after attribute name {name}, found {}", excerpt(input)))
    }

    fn body(&self, mut input: &'a str, start: &'a str, kind: &str) -> Parsed<'a, (Vec<Attribute>, Vec<Group>)> {
        let mut attributes = Vec::new();
        let mut groups = Vec::new();
        loop {
            (input, _) = blank(input)?;
            if let Some(rest) = input.strip_prefix('}') {
                self.check_alignment(start, input);
                return Ok((rest, (attributes, groups)));
            }
            if input.is_empty() {
                let mut message = format!("{kind} group is not closed before the end of the file");
                if let Some((group, brace)) = self.misaligned.get() {
                    message += &format!(", and the brace at line {brace} is indented unlike the group at line {group} that it closes");
                }
                return fail(start, message);
            }
            let statement;
            (input, statement) = self.statement(input)?;
            match statement {
                Statement::Attribute(attribute) => attributes.push(attribute),
                Statement::Group(group) => groups.push(group),
            }
        }
    }
}

/// Arguments after the opening parenthesis, up to and including the closing one.
fn arguments<'a>(input: &'a str, start: &'a str, name: &str) -> Parsed<'a, Vec<Token<'a>>> {
    let mut tokens = Vec::new();
    let (mut input, _) = blank(input)?;
    if let Some(rest) = input.strip_prefix(')') {
        return Ok((rest, tokens));
    }
    loop {
        let (rest, token) =
            expect(token(input), start, || format!("expected a value in the arguments of {name}, found {}", excerpt(input)))?;
        tokens.push(token);
        (input, _) = blank(rest)?;
        if let Some(rest) = input.strip_prefix(')') {
            return Ok((rest, tokens));
        }
        let Some(rest) = input.strip_prefix(',') else {
            return fail(start, format!("expected ',' or ')' in the arguments of {name}, found {}", excerpt(input)));
        };
        (input, _) = blank(rest)?;
    }
}

/// Takes the closing semicolon. The last statement of a group may leave it out before the brace.
fn end_of_statement<'a>(input: &'a str, start: &'a str, name: &str) -> Result<&'a str, nom::Err<Fault<'a>>> {
    if let Some(rest) = input.strip_prefix(';') {
        return Ok(rest);
    }
    if input.starts_with('}') || input.is_empty() {
        return Ok(input);
    }
    Err(nom::Err::Failure(Fault { at: start, message: format!("expected ';' after {name}, found {}", excerpt(input)) }))
}

#[cfg(test)]
mod tests {
    use super::super::case;
    use super::*;

    fn failure(name: &str) -> String {
        let path = case(name);
        let text = std::fs::read_to_string(&path).unwrap();
        parse(&text, &path).unwrap_err().to_string().replace(&path.display().to_string(), name)
    }

    #[test]
    fn every_form_of_the_grammar() {
        let path = case("forms.lib");
        let group = parse(&std::fs::read_to_string(&path).unwrap(), &path).unwrap();
        assert_eq!((group.kind.as_str(), group.names.as_slice(), group.line), ("library", &["forms".to_string()][..], 2));

        let value = |name: &str| group.attribute(name).unwrap().values.clone();
        let text = |text: &str| Value::Text(text.to_string());
        assert_eq!(value("define"), [text("def_sim_opt"), text("library"), text("string")]);
        assert_eq!(value("capacitive_load_unit"), [Value::Number(1.0), text("pf")]);
        assert_eq!(value("technology"), [text("cmos")]);
        assert_eq!(value("bare"), [text("top")]);
        assert_eq!(value("expression"), [text("!CLK&D")]);
        assert_eq!(value("negative"), [Value::Number(-0.25)]);
        assert_eq!(value("exponent"), [Value::Number(9.1e-3)]);
        assert_eq!(value("quoted_number"), [text("1.8")]);
        assert_eq!(group.attribute("quoted_number").unwrap().number(), Some(1.8));
        assert_eq!(value("table"), [text("L L : - : L,L H : - : H")]);
        assert_eq!(value("long_string"), [text("first half second half")]);
        assert_eq!(value("values"), [text("0.1, 0.2"), text("0.3, 0.4")]);
        assert_eq!(value("fanout_length"), [Value::Number(1.0), Value::Number(23.2746)]);
        assert_eq!(value("last"), [Value::Number(1.0)]);

        let complex: Vec<bool> = group.attributes.iter().map(|attribute| attribute.complex).collect();
        assert_eq!(complex[..5], [true, true, true, false, false]);
        assert_eq!(group.attribute("values").unwrap().line, 15);
        assert_eq!(group.attribute("last").unwrap().line, 20);

        let timing = &group.groups[0];
        assert_eq!((timing.kind.as_str(), timing.names.len(), timing.line), ("timing", 0, 17));
        assert_eq!(timing.attribute("related_pin").unwrap().values, [text("CLK")]);
        let empty = &group.groups[1];
        assert_eq!((empty.kind.as_str(), empty.attributes.len(), empty.groups.len()), ("empty_group", 0, 0));
    }

    #[test]
    fn missing_brace_names_the_open_group_and_the_misplaced_brace() {
        assert_eq!(
            failure("missing_brace.lib"),
            "missing_brace.lib:1: library group is not closed before the end of the file, \
             and the brace at line 10 is indented unlike the group at line 4 that it closes"
        );
    }

    #[test]
    fn stray_token_names_its_line() {
        assert_eq!(failure("stray_token.lib"), "stray_token.lib:4: expected ';' after area, found 'um2;'");
        assert_eq!(failure("stray_name.lib"), "stray_name.lib:5: expected ':' or '(' after attribute name pin, found '}'");
        assert_eq!(failure("after_library.lib"), "after_library.lib:4: stray '}' after the end of the library group");
    }

    #[test]
    fn missing_semicolon_inside_a_group_is_refused() {
        assert_eq!(failure("missing_semicolon.lib"), "missing_semicolon.lib:2: expected ';' after time_unit, found 'voltage_unit'");
    }

    #[test]
    fn unterminated_string_names_the_line_it_opens() {
        assert_eq!(failure("unterminated_string.lib"), "unterminated_string.lib:5: unterminated string");
    }

    #[test]
    fn unterminated_comment_names_the_line_it_opens() {
        assert_eq!(failure("unterminated_comment.lib"), "unterminated_comment.lib:3: unterminated comment");
    }

    #[test]
    fn empty_text_is_refused() {
        assert_eq!(failure("empty.lib"), "empty.lib:3: the file holds no library group");
    }

    #[test]
    fn missing_value_and_bad_arguments_are_refused() {
        assert_eq!(failure("missing_value.lib"), "missing_value.lib:2: expected a value after 'time_unit :', found ';'");
        assert_eq!(failure("bad_arguments.lib"), "bad_arguments.lib:2: expected ',' or ')' in the arguments of voltage_map, found '1.8);'");
        assert_eq!(failure("trailing_comma.lib"), "trailing_comma.lib:2: expected a value in the arguments of voltage_map, found ');'");
    }

    #[test]
    fn words_are_not_numbers() {
        assert_eq!(number("-1.5e-3"), Some(-1.5e-3));
        assert_eq!(number(".5"), Some(0.5));
        assert_eq!(number("inf"), None);
        assert_eq!(number("-nan"), None);
        assert_eq!(number("1ns"), None);
        assert_eq!(number(""), None);
    }
}
