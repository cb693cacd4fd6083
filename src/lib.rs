// egret library

pub mod cpsat;
