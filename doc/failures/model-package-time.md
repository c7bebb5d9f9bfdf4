# Time read inside a package function

The model first read the simulation time through a helper function in `komtra_model_pkg`. Every call printed `vpip_scope_from_handle called with object handle type=600` under Icarus 13, and the model runner rejects any run whose output holds an error line. `$realtime` needs the scope of a module to find its time unit, and a package function has none in Icarus.

Each block now reads `$realtime` itself and divides by `PS_PER_S`. Every source file has the same `timescale 1ps/1fs`, so the unit is the same everywhere.
