// quevra

pub mod blocks;
pub mod centroid;
pub mod check;
pub mod fftcheck;
pub mod gds;
pub mod gmid;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod opcheck;
pub mod place;
pub mod size;
pub mod spec;
pub mod spice;
pub mod tile;
