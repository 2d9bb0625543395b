"""Flow: building the library (every cell, every view) and the demonstrator block."""
