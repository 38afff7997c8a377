// Sizing files and procedures

pub mod vm;
