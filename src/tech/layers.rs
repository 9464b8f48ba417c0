// GDS layer and datatype numbers from the kit's layer map (sg13g2.map)

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const ACTIV: Layer = layer(1, 0);
pub const GATPOLY: Layer = layer(5, 0);
pub const CONT: Layer = layer(6, 0);
pub const METAL1: Layer = layer(8, 0);
pub const METAL1_PIN: Layer = layer(8, 2);
pub const METAL2: Layer = layer(10, 0);
pub const METAL2_PIN: Layer = layer(10, 2);
pub const PSD: Layer = layer(14, 0);
pub const VIA1: Layer = layer(19, 0);
pub const VIA2: Layer = layer(29, 0);
pub const SALBLOCK: Layer = layer(28, 0);
pub const METAL3: Layer = layer(30, 0);
pub const METAL3_PIN: Layer = layer(30, 2);
pub const NWELL: Layer = layer(31, 0);
pub const EXTBLOCK: Layer = layer(111, 0);
pub const POLYRES: Layer = layer(128, 0); // rppd body marker

/// Pin shape and label layer of a routing layer.
pub fn pin_of(layer: Layer) -> Option<Layer> {
    match layer {
        METAL1 => Some(METAL1_PIN),
        METAL2 => Some(METAL2_PIN),
        METAL3 => Some(METAL3_PIN),
        _ => None,
    }
}
