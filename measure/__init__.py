"""EUCSAR measurements: sine fit, spectrum, offset search, start-up time."""
