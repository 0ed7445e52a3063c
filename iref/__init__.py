"""Python support code for the lic-nagata-iref current reference."""
