"""The flow platform of the library, and the checks and report of a block routed with it."""
