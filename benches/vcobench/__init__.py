"""Testbench helpers of the LC VCO macro"""
