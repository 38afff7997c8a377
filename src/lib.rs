// quevra

pub mod blocks;
pub mod gds;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod place;
pub mod size;
pub mod tile;
