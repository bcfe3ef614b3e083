"""Behavioural loop model"""
