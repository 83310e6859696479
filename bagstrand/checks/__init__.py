"""Project checks"""
