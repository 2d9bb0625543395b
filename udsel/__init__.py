"""Udsel: CML selection and line-driving cells for IHP SG13G2."""
