"""Shared pytest settings."""


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs the model for a whole 65,536-sample record")
