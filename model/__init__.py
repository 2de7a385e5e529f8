"""Sinpa behavioural model."""
