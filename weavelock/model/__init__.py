"""Phase-domain model of the loop around the RTL logic, and the block runs that give its parameters."""
