//! Typed quantities, so that a resistance is refused where a voltage is meant:
//!
//! ```compile_fail
//! use bohtap::model::units::{Ohms, Volts};
//! fn half(v: Volts) -> Volts { v / 2.0 }
//! half(Ohms(750.0));
//! ```
//!
//! The same call with a voltage compiles:
//!
//! ```
//! use bohtap::model::units::Volts;
//! fn half(v: Volts) -> Volts { v / 2.0 }
//! assert_eq!(half(Volts(1.2)), Volts(0.6));
//! ```

use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};

macro_rules! unit {
    ($name:ident, $symbol:expr) => {
        #[derive(Clone, Copy, Debug, Default, PartialEq, PartialOrd)]
        pub struct $name(pub f64);

        impl $name {
            pub fn value(self) -> f64 {
                self.0
            }

            pub fn abs(self) -> Self {
                $name(self.0.abs())
            }

            pub fn max(self, other: Self) -> Self {
                if other.0 > self.0 { other } else { self }
            }

            pub fn min(self, other: Self) -> Self {
                if other.0 < self.0 { other } else { self }
            }
        }

        impl Add for $name {
            type Output = $name;
            fn add(self, other: $name) -> $name {
                $name(self.0 + other.0)
            }
        }

        impl Sub for $name {
            type Output = $name;
            fn sub(self, other: $name) -> $name {
                $name(self.0 - other.0)
            }
        }

        impl Neg for $name {
            type Output = $name;
            fn neg(self) -> $name {
                $name(-self.0)
            }
        }

        impl Mul<f64> for $name {
            type Output = $name;
            fn mul(self, k: f64) -> $name {
                $name(self.0 * k)
            }
        }

        impl Mul<$name> for f64 {
            type Output = $name;
            fn mul(self, x: $name) -> $name {
                $name(self * x.0)
            }
        }

        impl Div<f64> for $name {
            type Output = $name;
            fn div(self, k: f64) -> $name {
                $name(self.0 / k)
            }
        }

        /// A ratio of two like quantities is a plain number.
        impl Div for $name {
            type Output = f64;
            fn div(self, other: $name) -> f64 {
                self.0 / other.0
            }
        }

        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
                write!(f, "{} {}", self.0, $symbol)
            }
        }
    };
}

unit!(Ohms, "ohm");
unit!(Volts, "V");
unit!(Amps, "A");
unit!(Siemens, "S");
unit!(Farads, "F");
unit!(Microns, "um");

impl Div<Ohms> for Volts {
    type Output = Amps;
    fn div(self, r: Ohms) -> Amps {
        Amps(self.0 / r.0)
    }
}

impl Mul<Ohms> for Amps {
    type Output = Volts;
    fn mul(self, r: Ohms) -> Volts {
        Volts(self.0 * r.0)
    }
}

impl Ohms {
    /// Two resistors in parallel.
    pub fn parallel(self, other: Ohms) -> Ohms {
        Ohms(self.0 * other.0 / (self.0 + other.0))
    }
}

impl Siemens {
    pub fn resistance(self) -> Ohms {
        Ohms(1.0 / self.0)
    }
}
