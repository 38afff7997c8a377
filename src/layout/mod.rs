// Layout foundations

pub mod geom;
pub mod leaf;
pub mod rules;
