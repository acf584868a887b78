"""Phase-domain model of the loop"""
