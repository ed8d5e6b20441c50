"""Datasheet tables written from finished sign-off runs."""
