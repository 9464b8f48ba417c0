use crate::Error;

/// Key and value of the greatest value, the first of equals. An empty list or a NaN is refused
/// with `what` in the message; infinity is a value like any other.
pub fn greatest<K>(
    items: impl IntoIterator<Item = (K, f64)>,
    what: &str,
) -> Result<(K, f64), Error> {
    let mut best: Option<(K, f64)> = None;
    for (key, value) in items {
        if value.is_nan() {
            return Err(Error::Model(format!("{what}: a value is not a number")));
        }
        if best.as_ref().is_none_or(|(_, b)| value > *b) {
            best = Some((key, value));
        }
    }
    best.ok_or_else(|| Error::Model(format!("{what}: nothing to choose from")))
}

/// Index and signed value of the largest magnitude, the first of equals.
pub fn largest(values: &[f64], what: &str) -> Result<(usize, f64), Error> {
    let (index, _) = greatest(values.iter().enumerate().map(|(i, v)| (i, v.abs())), what)?;
    Ok((index, values[index]))
}
