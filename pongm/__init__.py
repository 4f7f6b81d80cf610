"""Subthreshold OTA sizing and sign-off on SKY130 and IHP SG13G2."""
