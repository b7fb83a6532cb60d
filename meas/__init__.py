"""Measurements that turn simulation output into the project's figures."""
