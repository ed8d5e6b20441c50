"""Layout primitives, one file each."""
