// Sizing files and procedures

pub mod passives;
pub mod states;
pub mod vm;
