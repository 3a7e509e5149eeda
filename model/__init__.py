"""Pixel reset-noise model"""
