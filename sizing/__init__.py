"""Sizing of the all-pass section"""
