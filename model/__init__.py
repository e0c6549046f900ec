"""Rejection model of the OTA input pair."""
