"""derelax measurement and model helpers."""
