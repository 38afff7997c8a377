// Sizing files and procedures

pub mod bias;
pub mod extracted;
pub mod passives;
pub mod ppf;
pub mod procedure;
pub mod search;
pub mod states;
pub mod study;
pub mod vm;
pub mod wiring;
