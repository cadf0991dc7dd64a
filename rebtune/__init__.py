"""Rebtune measurements"""
