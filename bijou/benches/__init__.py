"""Own benches of the bijou cells, run by the sign-off as commands."""
