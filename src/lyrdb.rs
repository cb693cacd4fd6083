// KLayout report database reader

use anyhow::{bail, Context, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Marker {
    pub category: String,
    pub cell: String,
    pub text: Option<String>,
    pub shapes: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Report {
    pub top_cell: String,
    pub categories: Vec<String>,
    pub markers: Vec<Marker>,
}

/// Parses the XML of a .lyrdb file.
pub fn parse(text: &str) -> Result<Report> {
    if text.trim().is_empty() {
        bail!("the report is empty");
    }
    let document = roxmltree::Document::parse(text).context("the report is not well-formed XML")?;
    let root = document.root_element();
    if root.tag_name().name() != "report-database" {
        bail!("the report's root element is <{}>, not <report-database>", root.tag_name().name());
    }

    let top_cell = child_text(root, "top-cell").unwrap_or_default();
    let Some(category_list) = child(root, "categories") else { bail!("the report has no <categories>") };
    let mut categories = Vec::new();
    for category in category_list.children().filter(|node| node.has_tag_name("category")) {
        let Some(name) = child_text(category, "name") else { bail!("a category of the report has no name") };
        if child(category, "categories").is_some_and(|list| list.children().any(|node| node.has_tag_name("category"))) {
            bail!("category {name} has sub-categories, which no egret deck writes");
        }
        categories.push(unquote(&name));
    }

    let Some(item_list) = child(root, "items") else { bail!("the report has no <items>") };
    let mut markers = Vec::new();
    for item in item_list.children().filter(|node| node.has_tag_name("item")) {
        let Some(category) = child_text(item, "category").map(|name| unquote(&name)) else { bail!("an item of the report has no category") };
        if !categories.contains(&category) {
            bail!("an item names category {category}, which the report does not list");
        }
        let cell = child_text(item, "cell").map(|name| unquote(&name)).unwrap_or_default();
        let mut text = None;
        let mut shapes = Vec::new();
        if let Some(values) = child(item, "values") {
            for value in values.children().filter(|node| node.has_tag_name("value")) {
                let raw = value.text().unwrap_or("").trim();
                if let Some(quoted) = raw.strip_prefix("text: ") {
                    if text.is_some() {
                        bail!("an item of category {category} has two text values");
                    }
                    text = Some(unquote(quoted));
                } else if raw.is_empty() {
                    bail!("an item of category {category} has an empty value");
                } else {
                    shapes.push(raw.to_string());
                }
            }
        }
        markers.push(Marker { category, cell, text, shapes });
    }
    Ok(Report { top_cell, categories, markers })
}

fn child<'a, 'input>(node: roxmltree::Node<'a, 'input>, name: &str) -> Option<roxmltree::Node<'a, 'input>> {
    node.children().find(|child| child.has_tag_name(name))
}

fn child_text(node: roxmltree::Node, name: &str) -> Option<String> {
    child(node, name).and_then(|child| child.text()).map(|text| text.trim().to_string()).filter(|text| !text.is_empty())
}

/// Strips KLayout's single quotes and backslash escapes from a name or text value.
fn unquote(value: &str) -> String {
    let value = value.trim();
    let Some(inner) = value.strip_prefix('\'').and_then(|rest| rest.strip_suffix('\'')) else { return value.to_string() };
    let mut out = String::new();
    let mut characters = inner.chars();
    while let Some(character) = characters.next() {
        if character == '\\' {
            if let Some(next) = characters.next() {
                out.push(next);
            }
        } else {
            out.push(character);
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const REPORT: &str = r#"<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description/>
 <top-cell>egret_inv_x1</top-cell>
 <tags>
 </tags>
 <categories>
  <category>
   <name>metal1_no_access</name>
   <description>Metal1 pin without access</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>metal2_off_track</name>
   <description/>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>egret_inv_x1</name>
  </cell>
 </cells>
 <items>
  <item>
   <tags/>
   <category>metal1_no_access</category>
   <cell>egret_inv_x1</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>box: (0.1,0.2;0.3,0.4)</value>
    <value>text: 'pin A offset 0.050'</value>
   </values>
  </item>
 </items>
</report-database>
"#;

    #[test]
    fn reads_categories_and_markers() {
        let report = parse(REPORT).unwrap();
        assert_eq!(report.top_cell, "egret_inv_x1");
        assert_eq!(report.categories, ["metal1_no_access", "metal2_off_track"]);
        assert_eq!(report.markers.len(), 1);
        assert_eq!(report.markers[0].text.as_deref(), Some("pin A offset 0.050"));
        assert_eq!(report.markers[0].shapes, ["box: (0.1,0.2;0.3,0.4)"]);
    }

    #[test]
    fn reads_quoted_names() {
        let quoted = REPORT.replace("<category>metal1_no_access</category>", "<category>'metal1_no_access'</category>").replace("'pin A offset 0.050'", r"'pin \'A\' offset 0.050'");
        let report = parse(&quoted).unwrap();
        assert_eq!(report.markers[0].category, "metal1_no_access");
        assert_eq!(report.markers[0].text.as_deref(), Some("pin 'A' offset 0.050"));
    }

    #[test]
    fn empty_truncated_or_garbled_reports_fail() {
        assert!(parse("").is_err());
        assert!(parse("  \n").is_err());
        assert!(parse(&REPORT[..REPORT.len() / 2]).is_err());
        assert!(parse(&REPORT[..REPORT.len() - 20]).is_err());
        assert!(parse("<report-database><categories/></report-database>").is_err());
        assert!(parse(&REPORT.replace("report-database", "other-database")).is_err());
        assert!(parse(&REPORT.replace("<category>metal1_no_access</category>", "<category>metal3_unknown</category>")).is_err());
        assert!(parse(&REPORT.replace("<value>box: (0.1,0.2;0.3,0.4)</value>", "<value></value>")).is_err());
    }
}
