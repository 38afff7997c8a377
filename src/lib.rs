// quevra

pub mod blocks;
pub mod gds;
pub mod gmid;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod place;
pub mod size;
pub mod spice;
pub mod tile;
