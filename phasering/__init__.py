"""Python support for the invariant-phase-ring benches and model."""
