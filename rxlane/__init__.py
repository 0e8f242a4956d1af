"""Receive lane bench helpers"""
