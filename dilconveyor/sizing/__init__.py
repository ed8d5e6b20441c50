"""CCII+ device fit and sizing."""
