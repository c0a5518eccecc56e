"""RF and analog layout primitives for SKY130."""
