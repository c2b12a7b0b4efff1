"""Running ngspice for the project's command benches."""
