"""Technology: the kit's files, its rule values and layer numbers, and the Udsel template."""
