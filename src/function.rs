use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

use crate::cell::{Cell, Constraint, Pulse};

/// A Liberty function of pin names and the stored state: `!`, `&`, `|`, `^`, parentheses, 0 and 1.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Constant(bool),
    Name(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Levels of pins and of the stored state by name.
pub type Levels = BTreeMap<String, bool>;

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokens(text).with_context(|| format!("function \"{text}\""))?;
        let mut parser = Parser { tokens: &tokens, at: 0 };
        let expr = parser.or().with_context(|| format!("function \"{text}\""))?;
        if parser.at != tokens.len() {
            bail!("function \"{text}\": {:?} after a whole expression", tokens[parser.at]);
        }
        Ok(expr)
    }

    pub fn eval(&self, levels: &Levels) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Name(name) => *levels.get(name).with_context(|| format!("no level for {name}"))?,
            Expr::Not(inner) => !inner.eval(levels)?,
            Expr::And(a, b) => a.eval(levels)? & b.eval(levels)?,
            Expr::Or(a, b) => a.eval(levels)? | b.eval(levels)?,
            Expr::Xor(a, b) => a.eval(levels)? ^ b.eval(levels)?,
        })
    }

    pub fn names(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names.sort();
        names.dedup();
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Name(name) => names.push(name.clone()),
            Expr::Not(inner) => inner.collect(names),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }

    /// The pin of a bare or negated name, with the level at which the expression is true.
    pub fn literal(&self) -> Option<(String, bool)> {
        match self {
            Expr::Name(name) => Some((name.clone(), true)),
            Expr::Not(inner) => match inner.as_ref() {
                Expr::Name(name) => Some((name.clone(), false)),
                _ => None,
            },
            _ => None,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut list = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        match c {
            ' ' | '\t' => {
                chars.next();
            }
            '!' => {
                chars.next();
                list.push(Token::Not);
            }
            '&' => {
                chars.next();
                list.push(Token::And);
            }
            '|' => {
                chars.next();
                list.push(Token::Or);
            }
            '^' => {
                chars.next();
                list.push(Token::Xor);
            }
            '(' => {
                chars.next();
                list.push(Token::Open);
            }
            ')' => {
                chars.next();
                list.push(Token::Close);
            }
            '0' | '1' => {
                chars.next();
                list.push(Token::Constant(c == '1'));
            }
            c if c.is_ascii_alphabetic() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek() {
                    if c.is_ascii_alphanumeric() || c == '_' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                list.push(Token::Name(name));
            }
            other => bail!("'{other}' is no operator that is read here"),
        }
    }
    Ok(list)
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let token = self.peek().cloned();
        self.at += 1;
        match token {
            Some(Token::Not) => Ok(Expr::Not(Box::new(self.unary()?))),
            Some(Token::Open) => {
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("an opening parenthesis is never closed");
                }
                self.at += 1;
                Ok(inner)
            }
            Some(Token::Name(name)) => Ok(Expr::Name(name)),
            Some(Token::Constant(value)) => Ok(Expr::Constant(value)),
            Some(other) => bail!("{other:?} where a name or an opening parenthesis belongs"),
            None => bail!("the expression ends where a name belongs"),
        }
    }
}

/// An asynchronous pin: its level while asserted and the stored value that it forces.
#[derive(Clone, Debug, PartialEq)]
pub struct Asynchronous {
    pub pin: String,
    pub active: bool,
    pub forces: bool,
}

impl Asynchronous {
    pub fn inactive(&self) -> bool {
        !self.active
    }
}

/// The storage group of a cell read as logic: what a capture stores, what the asynchronous pins
/// force, and which states can stand.
#[derive(Clone, Debug)]
pub struct Function {
    pub state: String,
    pub inverted: String,
    /// the clock of a flop or the enable of a latch, with its capturing level
    pub clock: String,
    pub latch: bool,
    pub next: Expr,
    pub asynchronous: Vec<Asynchronous>,
    /// every input pin of the cell, in the description's order
    pub inputs: Vec<String>,
    /// output pins and whether each carries the inverted state
    pub outputs: Vec<(String, bool)>,
}

impl Function {
    pub fn of(cell: &Cell) -> Result<Function> {
        let (storage, clock, next, latch) = match (&cell.ff, &cell.latch) {
            (Some(ff), None) => (ff, ff.clocked_on.clone(), ff.next_state.clone(), false),
            (None, Some(latch)) => (latch, latch.enable.clone(), latch.data_in.clone(), true),
            _ => bail!("{}: a cell holds exactly one of [ff] and [latch]", cell.name),
        };
        let clock = clock.with_context(|| format!("{}: no clock or enable", cell.name))?;
        if cell.pin(&clock).is_err() {
            bail!("{}: the clock {clock} must be a bare pin name", cell.name);
        }
        let next = Expr::parse(&next.with_context(|| format!("{}: no next state", cell.name))?)?;
        let inputs: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
        let mut asynchronous = Vec::new();
        for (text, forces) in [(&storage.clear, false), (&storage.preset, true)] {
            let Some(text) = text else { continue };
            let (pin, active) = Expr::parse(text)?.literal().with_context(|| format!("{}: only a single pin or its negation is read as clear or preset, not \"{text}\"", cell.name))?;
            let role = cell.pin(&pin)?;
            if role.role != "async" || role.direction != "input" {
                bail!("{}: {pin} clears or presets the cell, so its role must be async", cell.name);
            }
            asynchronous.push(Asynchronous { pin, active, forces });
        }
        for pin in cell.inputs().filter(|pin| pin.role == "async") {
            if !asynchronous.iter().any(|known| known.pin == pin.name) {
                bail!("{}: {} has the role async but neither clears nor presets the cell", cell.name, pin.name);
            }
        }
        for name in next.names() {
            if name != storage.state && name != storage.inverted && !inputs.contains(&name) {
                bail!("{}: the next state names {name}, which is neither an input nor the state", cell.name);
            }
        }
        let mut outputs = Vec::new();
        for pin in cell.outputs() {
            let function = pin.function.as_deref().with_context(|| format!("{}: output {} has no function", cell.name, pin.name))?;
            let inverted = if function == storage.state {
                false
            } else if function == storage.inverted {
                true
            } else {
                bail!("{}: output {} must carry {} or {}, not {function}", cell.name, pin.name, storage.state, storage.inverted);
            };
            outputs.push((pin.name.clone(), inverted));
        }
        Ok(Function { state: storage.state.clone(), inverted: storage.inverted.clone(), clock, latch, next, asynchronous, inputs, outputs })
    }

    pub fn asynchronous_pin(&self, pin: &str) -> Option<&Asynchronous> {
        self.asynchronous.iter().find(|known| known.pin == pin)
    }

    /// Level of an output pin for a stored value.
    pub fn output(&self, output: &str, stored: bool) -> Result<bool> {
        let (_, inverted) = self.outputs.iter().find(|(name, _)| name == output).with_context(|| format!("no output {output}"))?;
        Ok(stored ^ inverted)
    }

    /// The value that an asserted asynchronous pin forces. Both asserted at once is a state that
    /// Liberty describes with clear_preset_var, which no cell here has.
    pub fn forced(&self, levels: &Levels) -> Result<Option<bool>> {
        let mut forced = None;
        for pin in &self.asynchronous {
            let level = *levels.get(&pin.pin).with_context(|| format!("no level for {}", pin.pin))?;
            if level == pin.active {
                if forced.is_some_and(|value| value != pin.forces) {
                    bail!("clear and preset are both asserted");
                }
                forced = Some(pin.forces);
            }
        }
        Ok(forced)
    }

    /// The value stored by a capture, or forced by an asserted asynchronous pin, from these input
    /// levels and the value stored before.
    pub fn captured(&self, levels: &Levels, stored: bool) -> Result<bool> {
        if let Some(value) = self.forced(levels)? {
            return Ok(value);
        }
        let mut all = levels.clone();
        all.insert(self.state.clone(), stored);
        all.insert(self.inverted.clone(), !stored);
        self.next.eval(&all)
    }

    /// Whether a stored value can stand at these levels: an asserted asynchronous pin holds its
    /// value, and an open latch holds its data.
    pub fn stands(&self, levels: &Levels, stored: bool) -> Result<bool> {
        if let Some(value) = self.forced(levels)? {
            return Ok(value == stored);
        }
        let clock = *levels.get(&self.clock).with_context(|| format!("no level for {}", self.clock))?;
        Ok(!(self.latch && clock) || self.captured(levels, stored)? == stored)
    }

    /// Whether the stored value takes part in the next state.
    pub fn reads_state(&self) -> bool {
        self.next.names().iter().any(|name| *name == self.state || *name == self.inverted)
    }
}

/// Every combination of levels of some pins, the first pin slowest.
pub fn combinations(pins: &[String]) -> Vec<Levels> {
    (0..1usize << pins.len()).map(|bits| pins.iter().enumerate().map(|(k, pin)| (pin.clone(), bits >> (pins.len() - 1 - k) & 1 == 1)).collect()).collect()
}

/// One state of the pins that a bench holds steady, and the stored value where the bench does not
/// set it itself.
#[derive(Clone, Debug, PartialEq)]
pub struct SideState {
    pub levels: Levels,
    pub stored: Option<bool>,
}

impl SideState {
    /// Liberty's way of writing the state, as in a `when`: "!D&CLK&IQ".
    pub fn describe(&self, state: &str) -> String {
        let mut parts: Vec<String> = self.levels.iter().map(|(pin, high)| format!("{}{pin}", if *high { "" } else { "!" })).collect();
        if let Some(stored) = self.stored {
            parts.push(format!("{}{state}", if stored { "" } else { "!" }));
        }
        if parts.is_empty() { "no side pins".to_string() } else { parts.join("&") }
    }
}

/// Side states of a setup, hold, recovery or removal: every level of the inputs other than the
/// constrained pin and its clock, and both stored values where the next state reads the state. A
/// state in which the constrained pin's two levels capture the same value cannot tell a pass from
/// a failure, so it is refused. The asynchronous pins must be idle for a data pin, and the data
/// must oppose the forced value for an asynchronous pin.
pub fn constraint_states(function: &Function, constraint: &Constraint) -> Result<Vec<SideState>> {
    if constraint.related_pin != function.clock {
        bail!("{} is constrained against {}, which is not the clock {}", constraint.pin, constraint.related_pin, function.clock);
    }
    let side: Vec<String> = function.inputs.iter().filter(|pin| **pin != constraint.pin && **pin != constraint.related_pin).cloned().collect();
    let stored_values: Vec<Option<bool>> = if function.reads_state() { vec![Some(false), Some(true)] } else { vec![None] };
    let mut states = Vec::new();
    for levels in combinations(&side) {
        for stored in &stored_values {
            let capture = |level: bool| {
                let mut all = levels.clone();
                all.insert(constraint.pin.clone(), level);
                all.insert(function.clock.clone(), true);
                function.captured(&all, stored.unwrap_or(false))
            };
            if capture(false)? != capture(true)? {
                states.push(SideState { levels: levels.clone(), stored: *stored });
            }
        }
    }
    if states.is_empty() {
        bail!("no state of {} lets {} decide the capture", side.join(", "), constraint.pin);
    }
    Ok(states)
}

/// Side states of a pulse on a pin: every level of the other inputs and both stored values, where
/// the state before the pulse can stand and a pulse too short to act leaves another value than a
/// long one. A long clock pulse captures, a long asynchronous pulse forces its value.
pub fn pulse_states(function: &Function, pulse: &Pulse) -> Result<Vec<SideState>> {
    let side: Vec<String> = function.inputs.iter().filter(|pin| **pin != pulse.pin).cloned().collect();
    let high = match pulse.level.as_str() {
        "high" => true,
        "low" => false,
        other => bail!("a pulse is high or low, not {other}"),
    };
    let asynchronous = function.asynchronous_pin(&pulse.pin);
    match asynchronous {
        Some(pin) if pin.active != high => bail!("a {} pulse on {} never asserts it", pulse.level, pulse.pin),
        None if pulse.pin != function.clock => bail!("{} is neither the clock nor an asynchronous pin", pulse.pin),
        _ => {}
    }
    let mut states = Vec::new();
    for levels in combinations(&side) {
        for stored in [false, true] {
            // the level of the pulsed pin before and after the pulse
            let mut before = levels.clone();
            before.insert(pulse.pin.clone(), !high);
            if !function.stands(&before, stored)? {
                continue;
            }
            let mut during = levels.clone();
            during.insert(pulse.pin.clone(), high);
            let long = match asynchronous {
                Some(_) => function.captured(&during, stored)?,
                None => {
                    // a clock pulse of either level brings one capturing edge
                    let mut capturing = levels.clone();
                    capturing.insert(pulse.pin.clone(), true);
                    function.captured(&capturing, stored)?
                }
            };
            if long != stored {
                states.push(SideState { levels: levels.clone(), stored: Some(stored) });
            }
        }
    }
    if states.is_empty() {
        bail!("no state lets a pulse on {} change the stored value", pulse.pin);
    }
    Ok(states)
}

/// Every state of the inputs and the stored value that can stand, for the leakage benches.
pub fn standing_states(function: &Function) -> Result<Vec<SideState>> {
    let mut states = Vec::new();
    for levels in combinations(&function.inputs) {
        for stored in [false, true] {
            if function.stands(&levels, stored)? {
                states.push(SideState { levels: levels.clone(), stored: Some(stored) });
            }
        }
    }
    Ok(states)
}

/// Levels of the asynchronous pins that a bench does not drive, each idle.
pub fn idle_levels(function: &Function, driven: &[&str]) -> Levels {
    function.asynchronous.iter().filter(|pin| !driven.contains(&pin.pin.as_str())).map(|pin| (pin.pin.clone(), pin.inactive())).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn levels(pairs: &[(&str, bool)]) -> Levels {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    fn cell(name: &str) -> Cell {
        Cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), name).unwrap()
    }

    #[test]
    fn expressions_follow_liberty_precedence() {
        let expr = Expr::parse("(D&!SCE) | (SCD&SCE)").unwrap();
        assert!(expr.eval(&levels(&[("D", true), ("SCE", false), ("SCD", false)])).unwrap());
        assert!(!expr.eval(&levels(&[("D", true), ("SCE", true), ("SCD", false)])).unwrap());
        assert!(expr.eval(&levels(&[("D", false), ("SCE", true), ("SCD", true)])).unwrap());
        // & binds tighter than ^, which binds tighter than |
        let expr = Expr::parse("A | B & C ^ D").unwrap();
        assert!(expr.eval(&levels(&[("A", false), ("B", true), ("C", true), ("D", false)])).unwrap());
        assert!(!expr.eval(&levels(&[("A", false), ("B", true), ("C", true), ("D", true)])).unwrap());
        assert_eq!(Expr::parse("!RESET_B").unwrap().literal(), Some(("RESET_B".to_string(), false)));
        assert_eq!(Expr::parse("D&DE").unwrap().names(), vec!["D", "DE"]);
    }

    #[test]
    fn a_garbled_expression_or_a_missing_level_fails() {
        for text in ["D &", "(D", "D)", "D + E", "", "D ! E"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
        assert!(Expr::parse("D&E").unwrap().eval(&levels(&[("D", true)])).unwrap_err().to_string().contains("no level for E"));
    }

    #[test]
    fn reset_and_set_force_their_values() {
        let reset = Function::of(&cell("dfrtp_1")).unwrap();
        assert_eq!(reset.asynchronous, vec![Asynchronous { pin: "RESET_B".into(), active: false, forces: false }]);
        assert!(!reset.captured(&levels(&[("CLK", true), ("D", true), ("RESET_B", false)]), true).unwrap());
        assert!(reset.captured(&levels(&[("CLK", true), ("D", true), ("RESET_B", true)]), false).unwrap());
        assert!(!reset.stands(&levels(&[("CLK", false), ("D", true), ("RESET_B", false)]), true).unwrap());
        let set = Function::of(&cell("dfsbp_1")).unwrap();
        assert_eq!(set.asynchronous, vec![Asynchronous { pin: "SET_B".into(), active: false, forces: true }]);
        assert_eq!(set.outputs, vec![("Q".to_string(), false), ("Q_N".to_string(), true)]);
        assert!(!set.output("Q_N", true).unwrap() && set.output("Q", true).unwrap());
    }

    fn state(pairs: &[(&str, bool)], stored: Option<bool>) -> SideState {
        SideState { levels: levels(pairs), stored }
    }

    #[test]
    fn constraint_states_of_the_reset_and_set_flops() {
        let reset = cell("dfrtp_1");
        let function = Function::of(&reset).unwrap();
        let by_type = |timing_type: &str| reset.constraints.iter().find(|c| c.timing_type == timing_type).unwrap().clone();
        // D decides the capture only while RESET_B is idle
        assert_eq!(constraint_states(&function, &by_type("setup_rising")).unwrap(), vec![state(&[("RESET_B", true)], None)]);
        assert_eq!(constraint_states(&function, &by_type("hold_rising")).unwrap(), vec![state(&[("RESET_B", true)], None)]);
        // the release decides only where D opposes the cleared value
        assert_eq!(constraint_states(&function, &by_type("recovery_rising")).unwrap(), vec![state(&[("D", true)], None)]);
        assert_eq!(constraint_states(&function, &by_type("removal_rising")).unwrap(), vec![state(&[("D", true)], None)]);

        let set = cell("dfsbp_1");
        let function = Function::of(&set).unwrap();
        let by_type = |timing_type: &str| set.constraints.iter().find(|c| c.timing_type == timing_type).unwrap().clone();
        assert_eq!(constraint_states(&function, &by_type("setup_rising")).unwrap(), vec![state(&[("SET_B", true)], None)]);
        assert_eq!(constraint_states(&function, &by_type("recovery_rising")).unwrap(), vec![state(&[("D", false)], None)]);
        assert_eq!(constraint_states(&function, &by_type("removal_rising")).unwrap(), vec![state(&[("D", false)], None)]);
    }

    #[test]
    fn constraint_states_of_the_scan_and_enable_functions() {
        // the functions of sdfxtp_4 and edfxtp_1, on a description of dfxtp_2 with their pins
        let mut scan = cell("dfxtp_2");
        scan.ff.as_mut().unwrap().next_state = Some("(D&!SCE) | (SCD&SCE)".into());
        for name in ["SCD", "SCE"] {
            scan.pins.push(crate::cell::PinRole { name: name.into(), direction: "input".into(), clock: false, function: None, role: "data".into() });
        }
        let function = Function::of(&scan).unwrap();
        let mut constraint = scan.constraints[0].clone();
        assert_eq!(constraint_states(&function, &constraint).unwrap(), vec![state(&[("SCD", false), ("SCE", false)], None), state(&[("SCD", true), ("SCE", false)], None)]);
        constraint.pin = "SCE".into();
        assert_eq!(constraint_states(&function, &constraint).unwrap(), vec![state(&[("D", false), ("SCD", true)], None), state(&[("D", true), ("SCD", false)], None)]);

        let mut enable = cell("dfxtp_2");
        enable.ff.as_mut().unwrap().next_state = Some("(D&DE) | (IQ&!DE)".into());
        enable.pins.push(crate::cell::PinRole { name: "DE".into(), direction: "input".into(), clock: false, function: None, role: "data".into() });
        let function = Function::of(&enable).unwrap();
        let mut constraint = enable.constraints[0].clone();
        assert_eq!(constraint_states(&function, &constraint).unwrap(), vec![state(&[("DE", true)], Some(false)), state(&[("DE", true)], Some(true))]);
        // a DE edge with D equal to the stored value cannot fail
        constraint.pin = "DE".into();
        assert_eq!(constraint_states(&function, &constraint).unwrap(), vec![state(&[("D", false)], Some(true)), state(&[("D", true)], Some(false))]);
    }

    #[test]
    fn pulse_states_refuse_a_pulse_that_cannot_change_the_value() {
        let reset = cell("dfrtp_1");
        let function = Function::of(&reset).unwrap();
        let by_pin = |pin: &str, level: &str| reset.pulses.iter().find(|p| p.pin == pin && p.level == level).unwrap().clone();
        // a RESET_B pulse while Q already holds 0 is refused; the clock level and D stay open
        let states = pulse_states(&function, &by_pin("RESET_B", "low")).unwrap();
        assert_eq!(states.len(), 4);
        assert!(states.iter().all(|state| state.stored == Some(true)));
        // a clock pulse needs RESET_B idle and D opposite the stored value
        for level in ["high", "low"] {
            let states = pulse_states(&function, &by_pin("CLK", level)).unwrap();
            assert_eq!(states, vec![state(&[("D", false), ("RESET_B", true)], Some(true)), state(&[("D", true), ("RESET_B", true)], Some(false))]);
        }
        let set = cell("dfsbp_1");
        let function = Function::of(&set).unwrap();
        let pulse = set.pulses.iter().find(|p| p.pin == "SET_B").unwrap();
        assert!(pulse_states(&function, pulse).unwrap().iter().all(|state| state.stored == Some(false)));
        let mut wrong = pulse.clone();
        wrong.level = "high".into();
        assert!(pulse_states(&function, &wrong).unwrap_err().to_string().contains("never asserts"));
        // an open latch holds its data, so its enable pulse has one state a stored value
        let latch = cell("dlxtp_1");
        let function = Function::of(&latch).unwrap();
        assert_eq!(pulse_states(&function, &latch.pulses[0]).unwrap(), vec![state(&[("D", false)], Some(true)), state(&[("D", true)], Some(false))]);
    }

    #[test]
    fn standing_states_match_the_twelve_leakage_states_of_the_kit() {
        for name in ["dfrtp_1", "dfsbp_1"] {
            let function = Function::of(&cell(name)).unwrap();
            assert_eq!(standing_states(&function).unwrap().len(), 12, "{name}");
        }
        assert_eq!(standing_states(&Function::of(&cell("dfxtp_2")).unwrap()).unwrap().len(), 8);
        assert_eq!(standing_states(&Function::of(&cell("dlxtp_1")).unwrap()).unwrap().len(), 6);
    }

    #[test]
    fn idle_levels_name_every_undriven_asynchronous_pin() {
        let function = Function::of(&cell("dfrtp_1")).unwrap();
        assert_eq!(idle_levels(&function, &["CLK", "D"]), levels(&[("RESET_B", true)]));
        assert!(idle_levels(&function, &["RESET_B"]).is_empty());
        assert!(idle_levels(&Function::of(&cell("dfxtp_2")).unwrap(), &[]).is_empty());
    }

    #[test]
    fn a_side_state_reads_as_a_when() {
        assert_eq!(state(&[("D", false), ("RESET_B", true)], Some(true)).describe("IQ"), "!D&RESET_B&IQ");
        assert_eq!(state(&[], None).describe("IQ"), "no side pins");
    }
}
