"""Oscillator model: code frequencies and Leeson phase noise"""
