"""Design studies of the cells, run outside CI."""
