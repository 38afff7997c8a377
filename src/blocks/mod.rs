// Blocks built from their sizing

pub mod vm;
pub mod vm_array;
pub mod vm_tile;
