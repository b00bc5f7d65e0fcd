"""Behavioural model of the modulator"""
