// Blocks built from their sizing

pub mod vm;
