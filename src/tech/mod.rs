pub mod layers;
pub mod rules;

use crate::Error;

/// Process kits that bohtap can draw for.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kit {
    IhpSg13g2,
}

impl Kit {
    pub fn from_name(name: &str) -> Result<Kit, Error> {
        match name {
            "ihp-sg13g2" => Ok(Kit::IhpSg13g2),
            other => Err(Error::UnknownKit(other.to_string())),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Kit::IhpSg13g2 => "ihp-sg13g2",
        }
    }
}

impl std::str::FromStr for Kit {
    type Err = Error;

    fn from_str(name: &str) -> Result<Kit, Error> {
        Kit::from_name(name)
    }
}
