// ----------------------------------------------------------------------------
// inputs.rs        TOML inputs and errors that name a line
// ----------------------------------------------------------------------------

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub struct InputError {
    pub file: PathBuf,
    pub line: Option<usize>,
    // the key, or the device and key, that the message is about
    pub place: String,
    pub message: String,
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", self.file.display())?;
        if let Some(line) = self.line {
            write!(f, ":{line}")?;
        }
        if !self.place.is_empty() {
            write!(f, ": {}", self.place)?;
        }
        write!(f, ": {}", self.message)
    }
}

impl std::error::Error for InputError {}

impl From<InputError> for String {
    fn from(e: InputError) -> String {
        e.to_string()
    }
}

// ----------------------------------------------------------------------------
// Source text
// ----------------------------------------------------------------------------

pub struct Source {
    pub file: PathBuf,
    pub text: String,
}

// A table header in force at a line: its name and, for an array of tables,
// the index of the entry
#[derive(Clone, Debug, PartialEq)]
struct Header {
    table: String,
    index: Option<usize>,
    line: usize,
}

impl Source {
    pub fn read(path: &Path) -> Result<Source, InputError> {
        let text = std::fs::read_to_string(path).map_err(|e| InputError {
            file: path.to_path_buf(),
            line: None,
            place: String::new(),
            message: format!("cannot read: {e}"),
        })?;
        Ok(Source { file: path.to_path_buf(), text })
    }

    pub fn error(&self, line: Option<usize>, place: impl Into<String>, message: impl Into<String>) -> InputError {
        InputError { file: self.file.clone(), line, place: place.into(), message: message.into() }
    }

    pub fn parse<T: serde::de::DeserializeOwned>(&self) -> Result<T, InputError> {
        toml::from_str(&self.text).map_err(|e| {
            let message = e.message().trim().replace('\n', "; ");
            let line = e.span().map(|s| self.line_at(s.start));
            let named = ["missing field `", "unknown field `", "duplicate key `"]
                .iter()
                .find_map(|lead| message.strip_prefix(lead).and_then(|rest| rest.split('`').next()).map(str::to_string));
            let key = named.or_else(|| e.span().and_then(|s| self.key_before(s.start)));
            let place = match (line.and_then(|n| self.header_at(n)), key) {
                (Some(h), Some(key)) => self.describe(&h, &key),
                (Some(h), None) => self.describe_table(&h),
                (None, Some(key)) => format!("key '{key}'"),
                (None, None) => String::new(),
            };
            self.error(line, place, message)
        })
    }

    // 1-based line of a byte offset
    pub fn line_at(&self, offset: usize) -> usize {
        let offset = offset.min(self.text.len());
        self.text[..offset].matches('\n').count() + 1
    }

    fn line_text(&self, line: usize) -> &str {
        self.text.lines().nth(line - 1).unwrap_or("")
    }

    // the key of a `key = value` line when the offset lies in its value
    fn key_before(&self, offset: usize) -> Option<String> {
        let offset = offset.min(self.text.len());
        let start = self.text[..offset].rfind('\n').map(|p| p + 1).unwrap_or(0);
        let before = &self.text[start..offset];
        let (key, _) = before.split_once('=')?;
        let key = key.trim().trim_matches('"');
        (!key.is_empty() && !key.starts_with('#')).then(|| key.to_string())
    }

    fn headers(&self) -> Vec<Header> {
        let mut all = Vec::new();
        let mut counts: Vec<(String, usize)> = Vec::new();
        for (number, raw) in self.text.lines().enumerate() {
            let line = raw.trim();
            if let Some(rest) = line.strip_prefix("[[") {
                let table = rest.split("]]").next().unwrap_or("").trim().to_string();
                let index = match counts.iter_mut().find(|(t, _)| *t == table) {
                    Some((_, count)) => {
                        *count += 1;
                        *count - 1
                    }
                    None => {
                        counts.push((table.clone(), 1));
                        0
                    }
                };
                all.push(Header { table, index: Some(index), line: number + 1 });
            } else if let Some(rest) = line.strip_prefix('[') {
                let table = rest.split(']').next().unwrap_or("").trim().to_string();
                all.push(Header { table, index: None, line: number + 1 });
            }
        }
        all
    }

    fn header_at(&self, line: usize) -> Option<Header> {
        self.headers().into_iter().take_while(|h| h.line <= line).last()
    }

    // the lines of one table's body, after its header and before the next
    fn body(&self, header: Option<&Header>) -> std::ops::Range<usize> {
        let headers = self.headers();
        let start = header.map(|h| h.line + 1).unwrap_or(1);
        let end = headers.iter().map(|h| h.line).find(|&l| l >= start).unwrap_or(self.text.lines().count() + 1);
        start..end
    }

    fn value_in(&self, header: &Header, key: &str) -> Option<String> {
        let line = self.body(Some(header)).find(|&n| self.key_of(n).as_deref() == Some(key))?;
        let (_, value) = self.line_text(line).split_once('=')?;
        Some(value.trim().trim_matches('"').to_string())
    }

    fn key_of(&self, line: usize) -> Option<String> {
        let text = self.line_text(line).trim();
        if text.starts_with('#') || text.starts_with('[') {
            return None;
        }
        let (key, _) = text.split_once('=')?;
        Some(key.trim().trim_matches('"').to_string())
    }

    fn describe_table(&self, header: &Header) -> String {
        match header.index {
            Some(index) => match self.value_in(header, "name") {
                Some(name) => format!("{} '{name}'", header.table),
                None => format!("{}[{index}]", header.table),
            },
            None => format!("table '{}'", header.table),
        }
    }

    fn describe(&self, header: &Header, key: &str) -> String {
        match header.index {
            Some(_) => format!("{}, key '{key}'", self.describe_table(header)),
            None => format!("key '{}.{key}'", header.table),
        }
    }

    // Line of a key: at the top when table is empty, in a [table], or in the
    // index-th entry of an array of tables
    pub fn line_of(&self, table: &str, index: Option<usize>, key: &str) -> Option<usize> {
        if table.is_empty() {
            return self.body(None).find(|&n| self.key_of(n).as_deref() == Some(key));
        }
        let dotted = format!("{table}.{key}");
        if let Some(line) = self.body(None).find(|&n| self.key_of(n).as_deref() == Some(dotted.as_str())) {
            return Some(line);
        }
        let header = self.headers().into_iter().find(|h| h.table == table && h.index == index)?;
        self.body(Some(&header)).find(|&n| self.key_of(n).as_deref() == Some(key)).or(Some(header.line))
    }

    // error at a key of an entry named by its `name`
    pub fn entry_error(&self, table: &str, index: usize, name: &str, key: &str, message: impl Into<String>) -> InputError {
        let line = self.line_of(table, Some(index), key);
        self.error(line, format!("{table} '{name}', key '{key}'"), message)
    }

    // error at a key of a plain table, or at the top when table is empty
    pub fn key_error(&self, table: &str, key: &str, message: impl Into<String>) -> InputError {
        let line = self.line_of(table, None, key);
        let place = if table.is_empty() { format!("key '{key}'") } else { format!("key '{table}.{key}'") };
        self.error(line, place, message)
    }
}

// A name that is safe as a file name, a cell name and a SPICE name
pub fn plain_name(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

#[cfg(test)]
mod tests {
    use super::*;

    fn source(text: &str) -> Source {
        Source { file: PathBuf::from("case.toml"), text: text.into() }
    }

    #[derive(serde::Deserialize, Debug)]
    #[serde(deny_unknown_fields)]
    #[allow(dead_code)]
    struct Item {
        name: String,
        count: u32,
    }

    #[derive(serde::Deserialize, Debug)]
    #[serde(deny_unknown_fields)]
    #[allow(dead_code)]
    struct File {
        width: f64,
        item: Vec<Item>,
    }

    #[test]
    fn type_error_names_entry_key_and_line() {
        let s = source("width = 6\n\n[[item]]\nname = \"a\"\ncount = 2\n\n[[item]]\nname = \"b\"\ncount = 2.5\n");
        let e = s.parse::<File>().unwrap_err();
        assert_eq!(e.line, Some(9));
        assert_eq!(e.place, "item 'b', key 'count'");
        assert!(e.to_string().starts_with("case.toml:9: item 'b', key 'count': "), "{e}");
    }

    #[test]
    fn syntax_error_names_the_key_not_a_token() {
        let e = source("width = = 6\nitem = []\n").parse::<File>().unwrap_err();
        assert_eq!(e.line, Some(1));
        assert_eq!(e.place, "key 'width'", "{e}");
        let e = source("width = 6\n[[item]\nname = \"a\n").parse::<File>().unwrap_err();
        assert_eq!(e.line, Some(2), "{e}");
        assert!(!e.place.contains("'.'") && !e.place.contains("'='"), "{e}");
    }

    #[test]
    fn missing_and_unknown_keys_are_named() {
        let e = source("item = []\n").parse::<File>().unwrap_err();
        assert!(e.place.contains("width"), "{e}");
        let e = source("width = 6\nitem = []\nheight = 2\n").parse::<File>().unwrap_err();
        assert_eq!((e.line, e.place.as_str()), (Some(3), "key 'height'"), "{e}");
    }

    #[test]
    fn line_of_finds_keys_in_entries() {
        let s = source("width = 6\n[load]\nohms = 1\n\n[[item]]\nname = \"a\"\n\n[[item]]\nname = \"b\"\ncount = 3\n");
        assert_eq!(s.line_of("", None, "width"), Some(1));
        assert_eq!(s.line_of("load", None, "ohms"), Some(3));
        assert_eq!(s.line_of("item", Some(1), "count"), Some(10));
        assert_eq!(s.line_of("item", Some(0), "count"), Some(5));
        assert_eq!(s.line_of("item", Some(2), "count"), None);
    }

    #[test]
    fn plain_names_only() {
        assert!(plain_name("nmos_pair") && plain_name("m1"));
        for bad in ["", "../escaped_tile", "a/b", "1abc", "a b", "a.b", "_x"] {
            assert!(!plain_name(bad), "{bad}");
        }
    }
}
