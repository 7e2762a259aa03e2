"""Testbenches of the register-file column"""
