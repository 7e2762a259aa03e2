"""Predictions of the specification from reduced testbenches"""
