"""HOIRO measurement and trim tools."""
