"""Design space, worst-corner ranking and the optimiser drivers."""
