"""Waveform measurements for the Decabo stage"""
